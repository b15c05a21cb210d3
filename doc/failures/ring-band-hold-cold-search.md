# Ring: a band searched cold does not hold hot

## What was seen

The slow path of the first design was a 4 MOhm and 16 pF low-pass from
vctrl to vcoarse, so in lock vcoarse sat at vctrl and the DC tuning range of
a band was that of both tail pairs over the vctrl window. The band-hold
bench of the time counted band centres only at 0.70 V and 25 C (condition
A) and passed at every corner. A search can run at any supply and
temperature, though. We ran the band-hold bench that searches at each of A,
B (0.665 V, 125 C) and C (0.735 V, -40 C) and holds at the other two on
that low-pass (an export of commit 29e2235 with the `coarse_tune.sp` of
commit 0eb2034, `python3 -m clockgen.bandhold --corner CORNER --workers 1`,
schematic):

| Corner | Least room | Case |
|---|---|---|
| tt | 3.24% | N = 6, band 5 searched at C, held at B |
| ss | -2.08% | N = 6, band 3 searched at C, held at B |
| ff | -3.17% | N = 7, band 7 searched at C, held at B |

At ff the search at C finds band 7 at 821.5 MHz for 875 MHz (3.9 counts
slow, against band 6 at 7.8 counts fast). At B the top of band 7 reached
only 847 MHz, so vctrl would rail and the loop slip. The rooms from a
search at A were all positive, which is why the former row passed.

## Cause

The same band runs some 16% slower at B than at C at the same bias, nearly
a whole band step (19%). About half of that comes from vmid, which is
vdd/2: at C every pair of the tail searches with its gate 17.5 mV higher
than at A, and at B 17.5 mV lower. In a one-off run at ff on commit
0eb2034, band 7 at B with vctrl and vcoarse at the vmid of C (0.3675 V) ran
at 755 MHz, 9% above its centre at B (693 MHz). With the low-pass, vcoarse could rise no
further than the top of the vctrl window (vdd - 0.2 V), while the room at
the bottom of every band was over 30%.

## Fix

The slow path became an integrator: a weak-inversion transconductor from
vctrl against vmid into Ccoarse. In lock vctrl returns to near vmid and
vcoarse goes wherever the ring needs it, up to within 12 mV of the supply.
With the same bench the least room is 9.68% at tt, 4.51% at ss and 2.57% at
ff, still from a search at C held at B (design note "Band hold and the slow
tuning path"). The hold at vmid during the search stays with preset.

Near the supply the stage is limited by its pull-ups and pull-downs
rather than by its tail, so a wider coarse gain alone would not reach much
further. In the same one-off runs, band 7 at B with vctrl at 0.465 V ran at
849, 881 and 899 MHz with vcoarse at 0.465, 0.565 and 0.665 V, and at
914 MHz with both at the supply. A target midway between two band centres at C would
still leave -0.45% at ff. Searching with vcoarse a few tens of mV below
vmid would move that margin up, and was not built.
