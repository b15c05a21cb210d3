# Loop: the filter's noise cold at the low supply

## What was seen

The jitter row ran only at the three sign-off corners, which pair cold
with fast transistors at the high supply. At the cold, low-supply
crossings the model bench (schematic blocks, N = 8, 5 GHz) gave more than
the specification's 5 ps:

| Process, 0.665 V, -40 C | Jitter | Ring | Pump | Filter | Icp, N = 8 |
|---|---|---|---|---|---|
| ss | 6.08 ps | 0.87 | 3.42 | 4.95 | 3.1 uA (band 0, code 6) |
| tt | 5.03 ps | 0.70 | 3.31 | 3.72 | 5.6 uA (band 2, code 8) |

(`signoff sim signoff/clockgen.toml model --corner ss,tt --at temp=-40 --at
vdd=0.665` on commit a0eb075.) Before the ring and bias change of 259df71
the same crossing gave 3.69 ps at ss, with Icp 10.1 uA and Kf 1.54 to 1.71
GHz/V.

## Cause

The pump reference follows vmid less a threshold, so that Icp x Kf, and
with it the bandwidth, holds over process, supply and temperature. Cold
at the low supply Kf is greatest (2.2 to 2.7 GHz/V) and Icp least. R1's
noise voltage reaches the ring through Kf, so its share of the phase noise
goes as R x Kf^2 at a fixed bandwidth, and the pump's noise, referred to
the reference, goes as its noise current over Icp^2. Both grew against the
former design, and they gave most of the 6.08 ps.

## Fix

The loop's impedance level was halved: R = 6 kOhm, C1 = 80 pF, C2 = 3 pF,
and every pump and pump-reference cell carries twice its current (2 fins
over half the resistance, the switches twice as wide). The loop gain, its
zero and its pole stay where they were, and so do bandwidth and peaking at
every corner and crossing, to the third digit. R's noise power halves, and
the pump's falls by more, because cp_amp's noise now trims a diode of
twice the current.

C1 at 80 pF then took too long to settle onto vmid in the preset wait: at
ss the first band count after the 256-cycle wait was 0.88 counts off from
a rail (`make preset-check CORNER=ss`), against a third of a count. vmid's
divider went from two 10 kOhm to two 6 kOhm resistors (a 3 kOhm source,
23 uA more at tt), which brings that to +0.19 and -0.13 counts.

The per-band pump codes stay as they were, since the exact doubling
leaves Icp x R where it was.

## Figures after the fix

Model bench, `signoff sim signoff/clockgen.toml model --corner tt,ss,ff
--at temp=-40,125 --at vdd=0.665,0.735` on commit fa7acec, at
the two crossings that were over:

| Process, 0.665 V, -40 C | Jitter | Ring | Pump | Filter | Bandwidth | Peaking |
|---|---|---|---|---|---|---|
| ss | 4.16 ps | 0.87 | 2.08 | 3.50 | 3.68 to 4.84 MHz | 0.79 dB |
| tt | 3.42 ps | 0.70 | 2.07 | 2.63 | 3.82 to 5.64 MHz | 0.98 dB |

The README's crossings paragraph gives every crossing.

## Also found

At ss, 0.735 V, 125 C the model bench stopped after three tuning rounds,
before and after the fix: the band search's counts for N = 8 tie between
bands 1 and 2 (six counts either side of 64), so the chosen band flipped
as the measured bands filled in. A target now goes back to points of a
band that already span it, and the bench allows four rounds; it then
settles in band 2 (jitter 2.02 ps, bandwidth 2.76 to 5.62 MHz).

The cp_leak bench's sweep failed at ff on the doubled pump with 1 TOhm
shunts and printed the indices of an unset vector as its figures. It now
runs with 100 GOhm shunts and prints nothing when the sweep fails.
