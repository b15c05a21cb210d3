# Ring: a band found at nominal supply and temperature does not hold

## What was seen

The band search runs once, at whatever supply and temperature the die has at
power-up, and the loop must then hold lock while both drift across the
specification's ranges. We took a typical search at 0.70 V and 25 C
(condition A) and checked whether the band it picks still covers the target
at the four crossings of those ranges. The band-hold bench picks the band of
each target as the search does, by the nearest centre frequency at
vctrl = vdd/2 under condition A. It then measures that band at both ends of
the control window (0.2 V to vdd - 0.2 V, from the condition's own supply)
under every condition.

| Condition | Supply | Temperature |
|---|---|---|
| A (search) | 0.700 V | 25 C |
| B | 0.665 V | 125 C |
| C | 0.735 V | -40 C |
| D | 0.665 V | -40 C |
| E | 0.735 V | 125 C |

The margin is the room from the target to the nearer window end of its band,
as a percentage of the target. A negative margin means that vctrl rails and
the loop loses lock, after which the search restarts under a running
accelerator. The process, rscale and cscale are those of the corner, while
the bench sets the supply and temperature itself.

| Corner | Ring target | Band | A | B | C | D | E |
|---|---|---|---|---|---|---|---|
| tt | 750 MHz (N = 6) | 4 | 9.4 | 7.8 | 0.0 | 14.1 | 1.0 |
| tt | 875 MHz (N = 7) | 3 | 6.9 | 10.8 | -2.7 | 13.6 | -1.7 |
| tt | 1000 MHz (N = 8) | 3 | 7.6 | -3.1 | 10.1 | 2.6 | 11.0 |
| ss | 750 MHz (N = 6) | 2 | 14.1 | 2.5 | 4.5 | 9.2 | 6.2 |
| ss | 875 MHz (N = 7) | 1 | 11.6 | 5.3 | 1.8 | 12.3 | 4.0 |
| ss | 1000 MHz (N = 8) | 0 | 7.5 | 9.7 | -2.6 | 13.7 | -0.7 |
| ff | 750 MHz (N = 6) | 7 | 9.0 | -1.8 | 8.5 | 3.8 | 9.4 |
| ff | 875 MHz (N = 7) | 6 | 11.6 | 0.6 | 6.3 | 6.4 | 7.2 |
| ff | 1000 MHz (N = 8) | 5 | 11.0 | 5.2 | 2.1 | 11.2 | 3.0 |

Lock is lost at every process corner. The least margin (hold_margin_pct) is
-3.1% at tt, -2.6% at ss and -1.8% at ff. For example, at tt the 5 GHz target
(1000 MHz ring) takes band 3, whose centre is 944 MHz and whose window runs
from 815 to 1076 MHz at A. At B the top of that window falls to 969 MHz, so
vctrl rails at 0.465 V with the ring 3% short of its target. Every corner
row of the ring bench still passes, because each corner run finds its band
under the same conditions as it is measured.

## Cause

The window ends of every measured band move by about 10% between A and the
far conditions, and this hardly depends on the band or the process corner.

| Window end | Worst condition | Shift from A |
|---|---|---|
| Top (vctrl = vdd - 0.2 V) | B | -9.9% to -10.2% |
| Bottom (vctrl = 0.2 V) | C | +10.0% to +11.1% |

A band reaches from about 13.5% below its centre to 13% to 15% above it at A.
The search can leave the target half a band step (9.5%) from the centre, so
only 4% to 5% is left toward the nearer end, which is less than half of the
shift.

Most of the shift comes from the supply. At a fixed vctrl of 0.35 V the ring
moves as follows (drift_X_pct, for the band of the 875 MHz target):

| Corner | Band | B | C | D | E |
|---|---|---|---|---|---|
| tt | 3 | -5.5% | +9.8% | -4.7% | +6.2% |
| ss | 1 | -5.6% | +10.4% | -4.4% | +6.2% |
| ff | 6 | -5.8% | +9.7% | -4.7% | +5.9% |

At 25 C, band 3 at tt runs 6.7% slower at 0.665 V and 6.5% faster at
0.735 V, so the ring gains about 1.3% of frequency for each 1% of supply.
Only the vctrl pair of the stage is independent of vdd. The pull-ups and the
cross-coupled pair run from vdd, Nfixed has its gate on vdd, and veq sits at
vmid, which is vdd/2. In one run with Nfixed's gate and vmid held at their
0.70 V values (a modified copy of the stage, which was not kept), the same
supply steps moved the ring by only -4.3% and +3.9%. These two paths carry
about 40% of the supply gain and the pull-ups the rest. Temperature adds
less. At 0.70 V the ring runs 0.5% faster at 125 C and 2.7% faster at -40 C.
The top of the window also follows the pump's supply, so at 0.665 V it loses
35 mV, which is about 3% of frequency at the present Kv.

## Fix

We gave the ring a slow second tuning path. The fixed tail device of each
stage (Nfixed, gate on vdd) became a coarse pair whose gate, vcoarse, is
vctrl through a 4 MOhm and 16 pF low-pass (coarse_tune). During the band
search vcoarse is held at vmid, where the coarse pair carries the current
Nfixed did, so the band centres stay where they were. Once the loop runs,
vcoarse follows vctrl at DC and the DC tuning range of each band grows by
about 3.5 times, while the fast path's Kv stays as it was. The corner near
2.5 kHz lies far below the loop bandwidth. The design, the loop effects and
the runs are in the design note "Band hold and the slow tuning path".

The figures above came from the former band-hold deck, which measured the
fine path alone at the three targets. Its replacement, the band_hold
command bench, takes the worst target position (midway to the neighbouring
band's centre) and the DC range of both paths. The least room is now 7.1%
at tt, 9.9% at ss and 5.5% at ff.

The alternatives we did not build were a wider band span with a lower pump
code (Kv per unit frequency about 1.7 times higher, so more pump and filter
noise at the ring), a regulated ring supply (a new block with its own noise
and dropout) and a supply-independent bias for Nfixed and vmid (not enough
on its own).

The low-pass covered a search at 0.70 V and 25 C only. A search at
0.735 V and -40 C held at 0.665 V and 125 C still failed at ss and ff, and
the low-pass was replaced by an integrator (failure note "Ring: a band
searched cold does not hold hot").
