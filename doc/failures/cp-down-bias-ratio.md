# Down-source bias that did not follow the code

## Seen

In the first version of the unit-cell pump, the down-source diode was fed by one cell from each code group, with 55, 110, 220 and 440 kOhm so as to carry an eighth of each group's current. At code 7 the idle branch then sat 18 mV from vctrl and up and down differed by 2% at the top of the window (tt), against 4 mV and 0.5% at code 8.

## Cause

A cell with a larger resistor does not carry a proportionally smaller current, because its gate-source voltage also falls with the current. The three small groups fed the diode about 28% more than an eighth of their current, and cp_amp had to remove the excess, which took input offset. The up source droops steeply near the top of the window, so that offset became mismatch there.

## Fix

The down source is now 1, 2, 4 and 8 copies of its own diode, selected by the same code bits, and the diode is fed by one full unit cell. The trim that cp_amp has to supply no longer depends on the code, and the pump bench gives 4.1 mV and 0.5% at code 7 (tt).
