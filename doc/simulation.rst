Simulation runs
===============

Every ngspice run of the ring and loop benches goes through
``clockgen/sim.py``. A run gets a folder of its own with a ``.spiceinit``
that sets ``num_threads=1`` and loads the BSIM-CMG model, and it starts only
when it holds a slot of the machine's pool. Inside a bench, independent
runs are started side by side and each waits for its slot, so a bench
finishes as early as the free cores allow. A run fails when ngspice exits
with an error, prints an error line or a step that is too small, or when
the waves it wrote stop short of the stop time. When runs go side by side,
every run is let finish and the first failure is raised after the last.
Each run folder keeps ``run.log`` and ``usage.txt`` (CPU, wall and waiting
time).

Slot pool
---------

A slot is an ``flock`` on a file of its own. The kernel drops the lock
when the process that holds it ends, so a bench that is stopped or crashes
never leaves a slot taken. Every process that uses the same folder shares
the same slots, which is how the ring and loop benches of all three
corners, started together by ``signoff run``, never run more ngspice
processes than the machine has cores.

===================== =========================================== ==========================================
Variable              Meaning                                     Default
===================== =========================================== ==========================================
``CLOCKGEN_SLOTS``    number of slots                             ``os.cpu_count()`` (8 on this machine)
``CLOCKGEN_SLOT_DIR`` folder of the slot files                    ``$XDG_RUNTIME_DIR/clockgen-slots``, else
                                                                  ``/tmp/clockgen-slots-<uid>``
===================== =========================================== ==========================================

Note that the pool only knows the runs that go through it. Benches that
signoff runs as plain decks take cores of their own, so while those run
the benches here can see fewer free cores than slots.
While designing we set ``CLOCKGEN_SLOTS=2`` so that one bench does not
take the whole machine.

Ring bench
----------

The ring bench (``make ring``, or ``python3 -m clockgen.ringbench --corner
tt`` outside signoff) measures each of the eight bands at both ends of the
control window, 0.2 V and 0.2 V below the supply. It prints ``fmin_mhz``,
``fmax_mhz``, ``overlap_pct``, each band's ends and Kv, and the ring's own
power at band 0 with the highest ``vctrl``.

The ring carries working copies of its loads (``spice/ring_loads.sp``)
instead of the whole multiplier, divider and equalizer. Each copy keeps
the devices whose gates or channels a ring node sees:

====================== ==================================================
Load                   Working copy
====================== ==================================================
edge detectors         the five ``edge_det`` cells, whole
combiner and DVVCs     on each pulse, one combiner pull-down and the set
                       devices of two DVVCs, each drain pulled up by a
                       resistor so that it swings
divider                ``div678_dummy`` on every phase, ``ph0`` included,
                       since the dummy copies the divider's clock inverter
veq                    the averaging circuit's reset switch (on, as with
                       ``eq_en`` low) and its 10 fF output capacitor
wires                  ``cwire`` on every phase, pulse and ``veq``
====================== ==================================================

One kick run per corner starts the ring at band 0 from alternate rails, as
the former ring deck did, and runs about eight cycles. Its last node
voltages then start all sixteen tuning points, which run side by side. A
ring started from another band's waveform settles within its first cycle,
so each point is timed on ``ph0`` over three cycles after its second
rising edge. The stop time comes from the kick's period and the nominal
19% band step and 1.35 window ratio. A point that ends with too few edges
is run again, sized from the edges it did show.

We compared the bench with the former ring deck at tt, which ran the
sixteen transients one after another in one ngspice from rest, with the
whole multiplier, divider and equalizer as loads. Both runs are of this
design at tt (former deck: 947 s CPU, new bench: 167 s CPU, one slot):

=================== ============ ============ ==========
Figure              Former deck  Ring bench   Change
=================== ============ ============ ==========
fmin_mhz            394.58       395.38       +0.20%
fmax_mhz            1805.33      1821.10      +0.87%
overlap_pct         31.80        31.24        -0.56 points
f0_lo_mhz           1369.31      1390.90      +1.58%
f3_lo_mhz           809.05       815.91       +0.85%
f3_hi_mhz           1070.64      1076.70      +0.57%
kv0_mhz_per_v       1453.38      1434.00      -1.33%
kv3_mhz_per_v       871.94       869.11       -0.32%
kv7_mhz_per_v       417.48       417.74       +0.06%
ring_power_mw       4.11         4.16         +1.00%
=================== ============ ============ ==========

Every figure the bench prints stays within 2% (frequencies, Kv and power)
or one point (overlap) of the former deck's. The differences all have one
sign and grow with frequency, and they come from the former deck, not
from the working copies. That deck started every transient from rest with
``uic``, so ``veq`` fell to about 218 mV in the first cycle and took some
25 cycles to return to ``vmid``, and its timed cycles 6 to 9 fell inside
that recovery. Run for 39 cycles at band 0, the former deck's circuit
settles at 1819.8 MHz (top of the window) and 1389.2 MHz (bottom), which
the ring bench matches to within 0.07% and 0.12%.

Loop bench
----------

The loop bench (``make loop``, or ``python3 -m clockgen.loopbench loop
--corner tt``) runs in four steps, each of which waits for the one before:

1. One kick of the ring on its working copies, as in the ring bench, and
   from its state all eight bands at ``vmid``, side by side. These counts
   only choose the band nearest 1 GHz, so the cheaper deck serves.
2. Six points of the chosen band on the whole oscillator core, side by
   side: both ends of the window and four points 15 mV apart around the
   lock voltage that the band count and a gain of one f per volt predict
   (993 MHz/V was measured at the 1 GHz lock at tt). The lock then falls
   between two points at most 15 mV apart, where the curve is straight to
   far better than the 0.3 mV that the settling run needs. Only if it does
   not are secant points added, one at a time.
3. The behavioural settling run up to its 100 ps step, which gives the
   locked state of the filter and the static phase offset, beside the
   transistor pre-run. The pre-run finds the first fb edge after 4 ns and
   the reference's delay to the PFD, and it stops at that fb edge.
4. The ten transistor reference cycles started in lock, beside the whole
   settling run that gives ``lock_error_ps``.

Every transistor run starts with the ring already oscillating. The
operating point is solved with the ten phases held at the kicked ring's
values, which also breaks the ring's metastable point, and the transient
starts from those values with ``uic``. The nodes held this way are listed
in one place, ``held_nodes()`` in the loop bench, for the tuning points and
for the locked start alike, so a new slow node (a coarse tuning node, say)
is added there once.

Each curve point counts one whole divider cycle (eight ring cycles) after
its second rising edge. With the equalizer off its switches still run
once per divider cycle and disturb ``veq``, and at tt the ring's period
swings by about 0.6% over each divider cycle. Timed over five cycles, a
point read 947.6 or 948.7 MHz depending on where the divider cycle began,
and over eight cycles 949.0 and 949.2 MHz (band 3 at ``vmid``, tt).

The pre-run needs the filter's locked state, which is not known yet, so it
holds both filter nodes at the lock voltage of the tuning fit. At tt the
settling run's locked ``vctrl`` came out 0.007 mV from that voltage, which
moves the first fb edge by far less than a picosecond. The pre-run stops
itself at the fb edge (ngspice ``stop when`` and ``resume``), and its
reference probe edge comes at 1 ns, while ``cp_en`` still holds the PFD in
reset. At tt it found the same fb edge as the former 15 ns pre-run to
0.1 ps and the same reference delay (10.1 ps), in 37 s of CPU instead of
123 s. The settling run cut at its step took 66 s instead of 198 s.

``held_error_ps`` is the largest magnitude of the PFD phase error over the
ten transistor cycles (row short_held). The figures of the two runs
recorded under Time per corner are below. They were taken before the
equalizer's reset change, the pump rebuild and the slow tuning path, so
they show the run times, not the design's figures, which the README gives
from the sign-off run.

==================  ===========  ===========  ===========
Figure              tt           ss           ff
==================  ===========  ===========  ===========
lock_error_ps       13.83        14.20        10.60
held_error_ps       242.33       90.58        111.78
fb_count            10           10           10
pump_gain_ua        14.78        11.99        18.17
power_mw            4.938        3.233        7.234
duty_min_pct        47.31        48.14        45.84
duty_max_pct        47.96        48.73        47.85
spur_dbc            none         none         none
==================  ===========  ===========  ===========

The held error is far over its 25 ps at every corner, because the ten
cycles drift away from lock after the equalizer's enable (finding R3-1 of
the design review). At tt the phase error runs from -10.0 ps to -242.3 ps,
at ss from -11.1 ps to +90.6 ps and at ff from -8.0 ps to -111.8 ps and
back to +70.1 ps, and the spur fit finds no whole multiple of the
reference at any corner.

Charge tolerance
----------------

Every transient of the loop bench runs with ``chgtol=1e-19``, for the
reason the ring bench gives. A looser 1e-17 runs faster, so we compared the
two at tt with ``make chgtol``. Both settling runs start from the same
fit, and both short runs from the same locked state and pre-run:

=================================== ============ ============
Figure                              1e-19        1e-17
=================================== ============ ============
lock_error_ps                       14.04        14.22
held_error_ps                       240.59       237.41
fb_count                            10           10
pump_gain_ua                        14.787       14.788
power_mw                            4.938        4.938
duty_min_pct                        47.33        47.32
duty_max_pct                        47.97        47.98
spur_dbc                            none         none
largest shift of a PFD phase error  reference    3.9 ps
largest shift of an output edge     reference    4.7 ps
CPU of the short run                744 s        526 s
CPU of the settling run             198 s        188 s
=================================== ============ ============

Neither run gives a spur figure, because the ten cycles at tt are not in
lock yet (the output runs at 40.0995 and 40.0974 times the reference).
The looser tolerance makes the short run 1.4 times faster and leaves the
pump, power, duty and count figures where they were, but it moves the
phase errors by up to 3.9 ps. That is a sixth of the 25 ps that row
short_held allows, so we keep 1e-19.

Time per corner
---------------

Each run folder keeps its own CPU and wall time, so the figures below add
up single runs. "Critical path" is the sum, over the bench's steps, of
the longest run in each step, which is the wall time the bench needs when
enough slots are free. The runs were made on this machine while other
work shared its eight cores, so their wall times are up to 1.4 times their
CPU times.

Ring bench (``CLOCKGEN_SLOTS=1 python3 -m clockgen.ringbench --corner tt``,
and ``CLOCKGEN_SLOTS=2`` for ss and ff):

======  ========  ====================  =============================
Corner  CPU       Wall as run           Critical path (kick + point)
======  ========  ====================  =============================
tt      167 s     161 s, one slot       about 30 s
ss      213 s     354 s, shared slots   6 s + 43 s
ff      137 s     171 s, shared slots   31 s + 11 s
======  ========  ====================  =============================

The former ring deck took 947 s of CPU at tt, all of it on one core.

Loop bench (``CLOCKGEN_SLOTS=2 python3 -m clockgen.loopbench loop --corner
tt``, and the same at ss and ff). The tt and ff runs are of the bench as
it stands. The ss run was made one step earlier, with the whole settling
run ahead of the short run and a 15 ns pre-run, so its third step is
estimated from those two runs (a third of the settling run, and the
pre-run up to its fb edge at 7.66 ns).

========================================  ================  =================  ================
Step                                      tt: CPU, longest  ss: CPU, longest   ff: CPU, longest
========================================  ================  =================  ================
ring kick, then eight band counts         92 s, 16 + 19 s   105 s, 5 + 20 s    101 s, 22 + 13 s
six curve points with operating points    580 s, 135 s      470 s, 132 s       531 s, 99 s
settling run to its step, beside pre-run  105 s, 63 s       about 130 s, 75 s  166 s, 96 s
short run with operating point            662 s, 665 s      602 s, 638 s       782 s, 782 s
whole settling run, beside the short run  188 s             214 s              194 s
whole bench                               1626 s            about 1530 s       1774 s
critical path                             898 s (15 min)    about 870 s        1012 s (17 min)
========================================  ================  =================  ================

The ten transistor cycles are two fifths of the bench's CPU time and
almost three quarters of its critical path (665 of 898 s at tt), and
they cannot start before the locked state is known. At ff the first fb
edge after 4 ns came at 11.7 ns, so the pre-run and the short run are
longest there. The bench therefore needs 15 to 17 minutes with enough
free slots, against the 22.5 minutes that half of its 45-minute limit
allows. The wall times as run were 28.7 minutes (tt), 24.9 minutes (ss)
and 21.6 minutes (ff), because the runs shared two slots with each other
and with other work on the machine.

Started together, the ring and loop benches of all three corners need
about 9 core-minutes for the ring and 82 core-minutes for the loop. The
curve points of three corners (18 runs of up to two minutes) then share
eight slots, which adds about three minutes to each loop bench, so we
expect about 18 minutes at tt and 20 minutes at ff while the rest of CI
runs. That has not been measured, since no whole CI run was made.
