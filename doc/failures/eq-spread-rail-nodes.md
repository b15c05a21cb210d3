# Spread bench: the rail cases named integrator nodes that no longer exist

## What was seen

The first run of the spread bench on the differential DVVC
(`python3 -m clockgen.spread --corner tt --workers 3 --check-step --out
build/spread/r1_tt`, 84e0adb) stopped at the rail case with "ngspice
exited 1". The log of rail_low_settle reads "no such vector v(xosc.ph0)" and
"incomplete or empty netlist". The on and off cases had finished.

## Cause

The rail cases hold each integrator at a rail for 2 ns with bench switches
from `xdvvc{j}.sum_y` to `xdvvc{j}.sum_x`. The DVVC with one differential
integrator has `sum_l` and `sum_r` instead, so the switch lines named
nodes of nothing and ngspice dropped the netlist.

## Fix

The rail cases tie `sum_l` to `sum_r` (66a454d). A bench that forces
internal nodes must follow the DVVC's node names, and the DVVC track is told
when they change.
