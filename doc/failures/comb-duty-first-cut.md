# Output duty below the limit in the first mult cut

## Seen

The first cut of the multiplier gave an output duty cycle of 41.7% at 5 GHz and 43.8% at 3.75 GHz on the mult bench at tt, under the specification's 42% floor. Every output cycle was about 17 ps short of half a period.

## Cause

Two delays cut each pulse short. The combiner's shared node is ratioed, so it fell only once the rising pulse was well above threshold and rose as soon as the falling pulse let go, which took about 10 ps off the high time. The edge detector was a NOR of b and an inverted a, so the pulse start went through one more gate than its end and lost another 5 ps.

## Fix

The combiner pull-downs went from 2 to 3 fins, which brings the fall and rise of the shared node to about 5 ps each. The detector became a NAND of a and an inverted b with a pulse driver, and its b path was sized so that the extra inverter is offset by a faster pulse end. The same driver sharpened the pulse edges from 20 ps to 6 ps (20 to 80%), which also halved the period spread that a threshold offset in one combiner branch causes. The bench now gives 50.7% at tt, 51.7% at ss and 50.0% at ff at 5 GHz.
