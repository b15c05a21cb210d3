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

Three of the eight slots are kept for the loop bench's critical runs, its
band counts, pre-run and short run, which try those slots first. The
spread bench's runs leave one slot more (``BULK``). Waiters are served in
order: each holds a locked ticket file in the pool's folder while it
waits, whose name carries its class and the time it asked, and a lower
class goes first, then the older ticket. A ticket whose process has ended
is no longer locked and is removed by the next waiter that reads it. The
classes follow the chains of runs that CI waits for, longest first:

============  ===========================================================
Class         Runs
============  ===========================================================
critical      the loop bench's band counts, pre-run and short run
feeding       the loop's curve points and run to its step, which the short
              run waits for, its whole settling run and pump run, which
              the bench waits for, and the ring and band-hold benches,
              whose jobs hold signoff's places until they end
long          the spread bench, the longest chain after the loop's
spare         the model bench, a short chain with minutes to spare
============  ===========================================================

Before the order, every waiter tried the slots at random each 0.25 s. In
the CI run of 4e765c8 the model bench's 290 s of CPU a corner then took
16 minutes of wall time at tt and ss, and in that of 654fcc3 the ring
bench's 145 s at tt took 19 minutes, behind spread runs of several
minutes each; both delayed the benches that signoff starts after them.
Two orders were tried in CI runs that were stopped early. With the
loop's curve points in the first class (446f2dd), the loop held all
eight slots for the first five minutes. With the spread bench's runs
served only when no other run waited (5e5e070), its tuning points ended
13 minutes after it started, and the spread bench ran last. With every run past the loop's critical ones served
oldest first (fddc04b), the spread bench at ff, which signoff starts only
once a band-hold job ends, still ran last: its three tuning points, one
after another, each waited their turn behind the model bench's runs.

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
21% band step and 1.35 window ratio. A point that ends with too few edges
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
   choose the band nearest N x 125 MHz. The chosen band is then run twice
   more, with ``vctrl`` and with ``vcoarse`` 20 mV above ``vmid``, for its
   fine gain Kf and its coarse gain Kc.
2. Two DC sweeps of ``coarse_tune`` with the ring stopped at that band give
   the slow path's rest offset, transconductance and output conductance
   (0.13 s of CPU). Together with the gains they give the lock point, the
   state that the loop reaches once the slow path has settled:
   ``coarse_tune`` carries no current, so ``vctrl`` sits at vmid plus the
   rest offset (moved by the ``vcoarse`` shift over the slow path's DC
   gain), and ``vcoarse`` lies where both gains take the ring to the target
   (``lock_point()``). At tt and N = 8 that is ``vctrl`` 0.3461 V and
   ``vcoarse`` 0.3715 V, with a rest of -3.9 mV and a DC gain of 27.5.
3. Side by side, the transistor pre-run and the behavioural settling run up
   to its 100 ps step. The behavioural ring tunes along Kf through the lock
   point (``fine_line()``), since the loop's bandwidth lies three decades
   above the slow path's unity gain. The settling run up to its step gives
   the static phase offset.
4. The ten transistor reference cycles started in lock, beside the whole
   settling run that gives ``lock_error_ps`` and the model's pump run for
   ``step_agree_pct``.

The front end in every transistor run holds the phase window beside the
PFD, so ``phase_ok`` comes from transistors and the bench prints
``phase_flagged``, the number of the ten cycles in which it went low. The
behavioural settling runs leave the window out and load the PFD and
``ref`` with a copy of its input gates (``phase_window_inputs`` in
``spice/clockgen.sp``). The copy lives in the top level because sign-off
takes only the ``phase_window`` subcircuit from the cell's file (failure
note *Loop: the settling run found no copy of the phase window under
sign-off*).

The pre-run is the oscillator core with ``cp_en`` low, so the filter
floats as it does in lock. It starts at the lock point with ``vmid`` held
at its operating value. ``eq_en`` rises 10 ps into the run, so the
equalizer starts from its reset as it does when the sequencer enters
EQUALIZE, and the run is sized in equalizer updates, one a divider cycle
(``PRE_UPDATES``, ``--updates``). The bench prints ``veq_move_mv``, the
largest move of any ``veq`` over the pre-run's last update, and warns when
it exceeds 0.2 mV. The fb period before the pre-run's end gives the
frequency that the core runs at with the equalizer running. In the product
the slow path takes up what the tuning runs' working copies leave out, so
the short run's start moves ``vcoarse`` by the pre-run's frequency error
over Kc + Kf/A and ``vctrl`` and ``n1`` by that over A, with A the slow
path's DC gain (``locked_start()``). The move is taken on the line through
the pre-run's own point, so a pre-run that lands outside the predicted
lock is still carried to the target (failure note *Loop: the short run's
start failed when the pre-run landed outside the tuning points*).
Everything else starts where the pre-run ended: the node voltages printed
at its last time point are the short run's ``.ic`` lines, and the next fb
edge is placed from the share of the divider cycle that was left, scaled
to the target frequency.

Every transient starts from an operating point with every ``.ic`` node
held, not with ``uic``. The BSIM-CMG devices have internal nodes (669
``#di`` and 669 ``#t`` nodes in the whole deck) that ``.ic`` cannot name,
and ``uic`` starts them at 0 V. A restart from printed node voltages with
``uic`` moved ``vctrl`` by 1.2 mV in its first 50 ps and each ``veq`` by
about 1 mV. With the same lines and no ``uic``, ``vctrl`` stayed within
0.01 mV of its value and each ``veq`` within 0.1 mV (the short run at tt,
restarted for 2 ns both ways). The same start moved the tuning points of
band 3 at tt by -0.1% (999.93 to 998.91 MHz at 0.3986 V). The ring,
band-hold, model and spread benches still start with ``uic``. Their
figures come from runs that discard their first cycles, or (spread) from
restarts whose kick has not been measured yet.

The first transistor runs of each bench start with the ring already
oscillating. The operating point is solved with the ten phases held at
the kicked ring's values, which also breaks the ring's metastable point.
The nodes held this way are listed in one place, ``held_nodes()`` in the
loop bench, for the band counts and for the pre-run alike, so a new slow
node (a coarse tuning node, say) is added there once.

Each band count times one whole divider cycle (eight ring cycles) after
its second rising edge. With the equalizer off its switches still run
once per divider cycle and disturb ``veq``, and at tt the ring's period
swings by about 0.6% over each divider cycle. Timed over five cycles, a
point read 947.6 or 948.7 MHz depending on where the divider cycle began,
and over eight cycles 949.0 and 949.2 MHz (band 3 at ``vmid``, tt).

``held_error_ps`` is the largest magnitude of the PFD phase error over the
ten transistor cycles (row short_held). The loop bench's figures in the CI
run of fa7acec (the README's run), schematic:

==================  ===========  ===========  ===========
Figure              tt           ss           ff
==================  ===========  ===========  ===========
lock_error_ps       10.62        12.62        9.59
step_agree_pct      1.97         2.03         3.01
veq_move_mv         1.404        0.619        2.824
held_error_ps       18.91        21.85        4.14
fb_count            10           10           10
pump_gain_ua        12.41        17.36        26.27
power_mw            5.542        4.092        8.552
duty_min_pct        46.52        46.88        45.36
duty_max_pct        48.07        47.56        47.47
spur_dbc            -49.91       none         -48.36
phase_flagged       0            0            0
==================  ===========  ===========  ===========

The held error is met at every corner (it was 49.98 ps at ss on the former
ring and pump reference, CI run of 234c58a). At every corner a
veq still moves by more than 0.2 mV over the pre-run's last update, so the
ten cycles start on an equalizer that is still settling (failure note
*Loop: the ten cycles started in lock drift after the equalizer fix*). At
ss the output is not a whole multiple of the reference over the window,
which the spur fit needs, so no spur figure is printed.

Charge tolerance
----------------

The short run and the settling runs go at ``chgtol=1e-19``, for the
reason the ring bench gives. ``make chgtol CORNER=tt`` runs both at 1e-19
and at 1e-17 from the same lock point and pre-run (commit af11bad, 12
pre-run updates on the equalizer of that commit):

=================================== ============ ============
Figure                              1e-19        1e-17
=================================== ============ ============
lock_error_ps                       13.19        13.55
held_error_ps                       19.98        17.28
fb_count                            10           10
pump_gain_ua                        11.31        11.43
power_mw                            4.938        4.938
duty_min_pct                        47.12        47.04
duty_max_pct                        48.39        48.41
spur_dbc                            -49.66       -50.26
largest shift of a PFD phase error  reference    2.7 ps
largest shift of an output edge     reference    3.2 ps
CPU of the short run                752 s        486 s
CPU of the settling run             143 s        122 s
=================================== ============ ============

The looser tolerance saves a third of the short run's CPU but moves the
phase errors by up to 2.7 ps, a ninth of the 25 ps that row short_held
allows, so the judged runs keep 1e-19.

Pre-run settings
----------------

No figure is judged on the pre-run, so it runs at a 4 ps largest step and
``chgtol=1e-17`` (``PRE_MAX_STEP``, ``PRE_CHGTOL``). ``make prerun-step
CORNER=tt`` runs it at those settings, at ``chgtol=1e-19``, and as the whole
deck at 1e-19 (commit af11bad, 12 updates):

======================  ===========  ===========  ============
Figure                  own          1e-19        whole deck
======================  ===========  ===========  ============
ring (MHz)              1001.185     1001.229     1001.202
veq_move_mv             1.221        1.317        1.374
vcoarse move (mV)       -0.438       -0.454       -0.444
next fb edge (ns)       2.5033       2.5056       2.5040
vctrl (mV)              346.091      346.097      346.093
veq0 to veq4 (mV)       336.0 to     336.2 to     336.1 to
                        360.5        360.7        360.7
CPU                     322 s        421 s        580 s
======================  ===========  ===========  ============

The three end states agree to 0.05 MHz and 0.5 mV on every ``veq``, which
the short run's start carries. A 6 ps step cost 74 s against 68 s for two
updates, since the ring's edges set the step, and an 8 ps step stopped on
"timestep too small" at an edge of the PFD.

Divide ratio
------------

The loop's rows are set at N = 8, and ``make loop N=6`` or ``N=7`` runs
the bench at another divide ratio outside sign-off (``--divide``). One run
of each, on commit e9dce20 with the equalizer of that commit, schematic:

===================  ===============  ===============
Figure               N = 6, ff        N = 7, ss
===================  ===============  ===============
band                 7                1
lock_error_ps        10.10            14.55
step_agree_pct       2.77             2.26
veq_move_mv          2.565            0.524
held_error_ps        37.24            44.57
fb_count             10               10
pump_gain_ua         13.21            11.23
power_mw             6.428            3.329
duty_min_pct         45.79            47.35
duty_max_pct         47.74            47.94
spur_dbc             -45.70           none
phase_flagged        0                0
CPU                  1685 s           1352 s
wall time            23.2 min         17.9 min
===================  ===============  ===============

Both pre-runs landed away from the predicted lock (the ring at 741.0 MHz
for 750 and at 875.2 MHz for 875 MHz) and were carried to the target.
The held errors exceed 25 ps because the equalizer of that commit had
not settled after 12 updates (``veq_move_mv`` over 0.2 mV), and at ss no
spur figure is printed because the ten cycles are not a whole multiple of
the reference.

Largest step of the settling run
--------------------------------

The behavioural settling run puts the PFD, pump, bias and filter on
transistors, and between the reference edges nothing in it moves fast, so
its cost is set by its largest step. ``python3 -m clockgen.loopbench
settle-step --corner tt --steps 2e-12,8e-12,12e-12,20e-12`` runs it from
one tuning curve at each step beside the bench's own step, which was then
4 ps (the bench of commit 91b81f5 before ``SETTLE_MAX_STEP`` became 8 ps,
whose circuit is that of the CI run of 6e8ed8a, and whose settling runs
still had ``vcoarse`` at ``vmid``). ``make settle-step`` now runs the
bench's 8 ps beside 2, 4, 12 and 20 ps:

=========================  =========  =========  =========  =========  =========
Largest step               4 ps       2 ps       8 ps       12 ps      20 ps
=========================  =========  =========  =========  =========  =========
lock_error_ps              15.080     15.084     14.927     14.796     14.212
static offset (ps)         -9.252     -9.254     -9.166     -9.058     -8.820
locked vctrl (V)           0.399659   0.399659   0.399658   0.399660   0.399660
largest shift of an error  reference  0.05 ps    0.18 ps    0.36 ps    1.05 ps
CPU                        344 s      643 s      190 s      144 s      111 s
=========================  =========  =========  =========  =========  =========

The 2 ps run agrees with the 4 ps run to 0.005 ps, so 4 ps had converged.
At 8 ps the lock error moves by 0.15 ps (1% of the figure, 0.6% of the
25 ps limit) and no phase error by more than 0.18 ps, which is 0.18% of
the 100 ps step that step_agree_pct compares; at 12 and 20 ps the moves
grow to 0.28 and 0.87 ps. The bench uses 8 ps (``SETTLE_MAX_STEP``),
which saves 150 s of CPU on the whole settling run and about 60 s on the
run to its step, per corner. The figures it feeds move by the amounts
above and are stated with them.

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

Loop bench (``python3 -m clockgen.loopbench loop --corner tt``, and the
same at ss and ff, the three started together on an otherwise idle
machine, on 4e765c8). The figures are CPU time and the longest single run
of each step:

========================================  ================  =================  ================
Step                                      tt                ss                 ff
========================================  ================  =================  ================
ring kick, eight band counts, two gains   81 s              87 s               80 s
pre-run, beside the curve points          211 s, 202 s      183 s, 172 s       233 s, 224 s
two curve points                          113 s             105 s              127 s
settling run to its step (8 ps)           67 s              66 s               70 s
short run with operating point            689 s             541 s              755 s
whole settling run, beside the short run  198 s             198 s              210 s
whole bench (without the model's pump)    1359 s            1181 s             1474 s
wall time as run                          937 s (16 min)    762 s (13 min)     1026 s (17 min)
========================================  ================  =================  ================

The former bench, with six curve points and the settling runs at 4 ps,
took 1951, 1696 and 2119 s of CPU and 20, 16 and 22 minutes of wall time
at the three corners with three other ngspice runs beside it. The ten
transistor cycles are now half of the bench's CPU time and three quarters
of its wall time, and their cost per nanosecond (8 to 9 s) is set by the
number of devices, not by the solver: KLU in place of Sparse 1.3 took
142 s against 144 s for the first 15 ns at ff. The bench's critical path
is the ring runs (about 45 s), the pre-run and the short run, which hold
the pool's kept slots. The curve points, the settling run to its step and
the whole settling run run beside them and end well before them. Each
equalizer update added to the pre-run would cost 50 to 80 s more on that
path.

The table above is that of 4e765c8. Since then the curve points are gone,
the pre-run runs 12 updates and the phase window sits in the front end. In
the CI run of 234c58a the pre-run at tt took 421 s of CPU and the short
runs 1049, 881 and 1163 s at tt, ss and ff, with seven other benches
beside them (README, CI time).
