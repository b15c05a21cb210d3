# Ring: the fast path's gain halves from cold to hot

## What was seen

The ring and model benches ran only at the three sign-off corners, which
pair hot with slow transistors at low supply and cold with fast transistors
at high supply. Run at the other crossings of 0.665 to 0.735 V and -40 to
125 C (`signoff sim signoff/clockgen.toml ring --corner tt,ff --at temp=125
--at vdd=0.665,0.735`, and the model bench at the same points, schematic
blocks), the ring of commit 3db726e gave:

| Process, supply, temperature | band_overlap | Bandwidth, N = 6 to 8 | Peaking |
|---|---|---|---|
| ff, 0.735 V, 125 C | 4.05% | 1.61 to 3.42 MHz | 2.58 dB |
| tt, 0.735 V, 125 C | 5.54% | | |
| ff, 0.665 V, 125 C | 6.65% | | |
| tt, 0.665 V, 125 C | 8.46% | | |
| ss, 0.665 V, -40 C | 48.4% | 6.45 to 7.76 MHz | 2.24 dB |

The model bench also stopped at ss, 0.665 V, -40 C, because the band lines
that it guesses its tuning points from belong to 125 C and the curve there
is twice as steep.

## Cause

The vctrl pair's gate sits at 0.2 to vdd - 0.2 V, referred to ground, while
the slvt threshold moves by about 80 mV over temperature. Cold, the window
starts below threshold and the curve is convex. Hot, the window starts
above it, the top runs into the mobility limit and the input devices, and
the curve flattens. A band then spans 21% of its frequency hot against
44 to 48% cold, while the band step (set by capacitors) stays 19%, so the
overlap hot falls to a few percent. The ring's gain per volt at vmid,
averaged over every band, ran from 0.54/V (ff, 0.735 V, 125 C) to 1.52/V
(ss, 0.665 V, -40 C), and the pump current follows vdd over R, not the
ring, so the loop bandwidth followed the ring's gain.

## Fix

- The vctrl pair went from 120 to 220 fins and the input devices from 360
  to 720 fins, so the tail sets the fall up to the top of the window when
  hot. Each band now spans 33% or more of its frequency at 125 C (1.33 to
  1.37 at tt and ff, both supply ends, ring bench in the CI run of
  d321a3f), and the least overlap there is 30.5%.
- The band step went from 19% to 21%, with every capacitor resized, so
  that the band centres at vmid still bring every target within the search's
  seven counts at ff, -40 C (band 7) and at ss, -40 C (band 0).
- The pump reference in ``bias`` is now four followers on vmid (two lvt,
  two rvt) over filter-type resistors. Their current is vmid less a
  threshold over R, which rises where the ring's gain falls, so Icp x Kf
  holds within about 0.9 to 1.0 of tt over the crossings where Kf alone
  moves by 2.8 to 1. The amplifier output keeps the vdd/2 reference.
- The pump codes were set per band (6, 7, 8, 6, 7, 6, 6, 7) from the model
  bench run at every crossing with code 8.
- The model bench plans a target's tuning points again from its measured
  points when they do not reach N x Fref, and runs a band's tuning deck
  again with a longer period when a window holds too few cycles.

Attempts on the way, all on the ring bench's working-copy loads at the
crossings (scratch runs, not committed):

| Change | Least span hot | Span cold | Outcome |
|---|---|---|---|
| pull-up 135 to 300 fins | 1.25 | 1.55 | spans up, cold-to-hot ratio unchanged |
| vctrl pair in lvt | 1.24 | 1.45 | curve strongly convex cold |
| vctrl 220 fins, coarse 150 | 1.51 | 2.22 | Kc/Kf too low for band hold |
| vctrl 220 fins, caps x 1.08 | 1.29 | 1.73 | top quarter flat hot (Kf/f 0.41/V) |
| the same with inputs at 720 fins | 1.34 | 1.79 | adopted |

A bias from four two-gate lvt followers tracked the ring's gain within
0.89 to 1.03 of tt, but a two-gate follower has a second DC solution near
vmid at ff and -40 C, and lvt alone follows temperature too little. With
one code for every band the hot hand-over of N = 7 in band 7 (ff, 0.735 V,
125 C) read 2.11 MHz and 2.03 dB, because the hand-over sits in the flat
top quarter of the band.

## What it left

The loop's random jitter at the cold, low-supply crossings came out over
the specification's 5 ps in the model, where Kf is 2.2 to 2.7 GHz/V and Icp
about 3 to 4 uA. The failure note "Loop: the filter's noise cold at the low
supply" has the figures and the fix.
