Period spread with mismatch
===========================

The spread bench runs the oscillator core (``clockgen_osc``: the ring, the
edge detectors, the combiner, the output buffer, the equalizer and the
divider at N = 8 with its nine dummies) at 5 GHz, with a threshold offset
on every transistor. It reads the five output periods of a ring cycle, each
averaged over eight ring cycles, and prints their peak-to-peak with the
equalizer off, with the equalizer on, and with the DVVC integrators
started near each rail. The spine load is 200 fF, and ``vmid`` comes from
a 3 kOhm source at vdd/2 with 2 pF, which is how the bias block's divider
presents it. The bench is a command bench::

   python3 -m clockgen.spread --corner tt
   signoff sim signoff/clockgen.toml spread --corner tt

Mismatch
--------

Every device gets its own ``delvtrand`` instance parameter with a sigma of
10 mV. The offsets come from the seed name ``spread-a``, which is hashed
to the integer 10784509933754638766 (the first 8 bytes of its SHA-256,
big-endian). Each device's offset is drawn from that integer and the
device's own instance path (for example ``xeq.xdvvc3.nsource``), so
adding a device elsewhere leaves every other offset where it was.

The cells come from ``$SIGNOFF_NETLIST`` (or ``spice/`` outside signoff)
and the levels above them from ``spice/``. A subcircuit used five times
must carry five sets of offsets, so the bench writes a copy of the
hierarchy into its run folder (``mismatched.sp``) with one copy of each
subcircuit for every instance path, and appends ``delvtrand`` to each
device line. The bench names that file in its output. The 470 devices of
the core get offsets with a mean of 0.2 mV and a standard deviation of
9.4 mV.

Operating point
---------------

The ring must run at 1 GHz with this seed, so the bench searches for the
band and ``vctrl`` at the corner with the equalizer off. It measures
band 3 at vdd/2, moves by band steps of 21% towards the target, and then
takes secant steps in ``vctrl`` (the first one from a Kv of 0.9 f per
volt) until the ring is within 0.2% of 1 GHz. Each point starts from an
operating point with one phase pair held apart and every DVVC window
latch closed, and runs 4.5 ns. The last point leaves the ring oscillating
at the chosen ``vctrl``, and all four cases start from its final node
voltages.

Cases
-----

==========  ======================  ======================================  ========================
Case        Equalizer               Start                                   Figure
==========  ======================  ======================================  ========================
off         off                     oscillating ring                        ``spread_off_ps``
on          on at 0.5 ns            oscillating ring, equalizer in reset     ``spread_ps``
rail low    on at 0.5 ns            every level tied to 0.1 V for 2 ns      ``rail_low_spread_ps``
rail high   on at 0.5 ns            every level tied to vdd - 0.1 V, 2 ns   ``rail_high_spread_ps``
==========  ======================  ======================================  ========================

``rail_spread_ps`` is the larger of the two rail figures. In the rail
cases every ``level`` is tied to the rail and every ``sum_y`` to its
``sum_x`` for the first 2 ns after the enable, as in the equalizer bench,
so each integrator leaves with its output at the rail and its input where
its amplifier carries the load current.

The bench also prints the ring frequency with the equalizer off and on,
and the mean of ``veq[4:0]`` and of the five ``level`` outputs from
``vmid`` over the last update of each equalizer case.

Steps and run lengths
---------------------

One update takes one divided cycle, 8 ns. The equalizer cases run a fixed
number of updates at a coarse step (4 ps maximum, about 50 points an
output cycle), and each judged window then starts from that run's final
node voltages and runs at a 1 ps maximum step (200 points an output
cycle). The window covers eight ring cycles, which is one update, so the
update's own ripple is averaged in. The off case needs no settling, and
its window starts from the tuning run's final state.

Every transient uses KLU with ``chgtol=1e-19`` and no ``rshunt``. At a
10 ps maximum step the equalizer runs at tt stopped with a time step too
small at ``vmid`` in eight of nine tries, with ``chgtol`` from 1e-17 to
1e-19 and with or without ``rshunt=1e12``, while every run at 4 ps
finished. A run whose step still collapses is repeated once at half its
step, and the bench says so.

The full core costs about 6 s of CPU a nanosecond at the coarse step and
7 s at the fine step on this machine, so one update costs about 50 s per
case. The bench runs its cases side by side, at most three ngspice runs
at once, and uses six updates so that a corner stays near 20 core-minutes.
``--updates`` and ``--cases`` run a longer settling, and ``--check-step``
adds the off and on windows at the coarse step.

Results
-------

Each column is one run of the bench with its defaults (six updates), made
with ``python3 -m clockgen.spread --corner CORNER``, with ``--workers 1``
at tt and ss (tt also with ``--check-step``) and ``--workers 2`` at ff.
The tt and ss runs were made before the judged windows got their 10%
margin for a slowed ring, which does not change their figures, since a
window always reads the first eight ring cycles after its lead. Times are
from this machine with other simulations beside it.

==============================  ========  ========  ========
Figure                          tt        ss        ff
==============================  ========  ========  ========
Band                            3         0         6
``vctrl`` (V)                   0.3916    0.3325    0.3884
``spread_off_ps``               3.43      3.54      2.78
``spread_ps``                   8.53      8.75      10.70
``rail_low_spread_ps``          5.41      5.74      5.27
``rail_high_spread_ps``         4.12      4.93      3.46
``rail_spread_ps``              5.41      5.74      5.27
``ring_mhz_off``                998.1     995.3     1002.3
``ring_mhz_on``                 1006.4    995.2     1004.7
``veq_mean_mv``                 +21.2     +3.3      +15.7
Ring with the low rail (MHz)    951.0     953.1     948.3
Ring with the high rail (MHz)   1047.4    1035.3    1055.7
CPU (s)                         1192      1057      1278
Longest run (s of CPU)          275       236       254
==============================  ========  ========  ========

The tt CPU time leaves out the two coarse windows of ``--check-step``
(110 s). The ff run needed four tuning points, because band 3 was far too
fast there, and went 78 s over the 20 core-minutes. The wall time was
24 minutes at tt and 21 minutes at ss with one ngspice at a time, and
12 minutes at ff with two. With three at once, the bench runs the three
settling runs of 216 to 275 s side by side after some 100 to 150 s of
tuning, and the four judged windows of 75 to 107 s after them. From the
CPU times of the runs we expect about 9 minutes of wall time a corner,
but no corner has been run with three at once.

``spread_ps`` exceeds the 6 ps limit at every corner after six updates,
and the rail figures stay under it. None of these is a settled figure.
The spread grows over the first 12 updates after the enable (next
section), so the six-update figure depends on where the enable falls in
the divider's cycle. An earlier tt run whose tuning points ran 4.0 ns
instead of 4.5 ns started the enable 0.5 ns later in that cycle and gave
7.44 ps for ``spread_ps``, 3.97 ps and 3.70 ps for the rails, and 3.42 ps
with the equalizer off.

The rail starts move the ring by -4.7% and +4.9% at tt after six updates,
because the common-mode loop has not yet brought the ``veq`` mean back
(-82 mV and +99 mV from ``vmid``). That is far more than the band margin,
so the loop would lose lock if the integrators ever drifted to a rail.

Coarse and fine step
--------------------

The tt run with ``--check-step`` also read both judged windows at the
coarse step, from the same node voltages:

===================  ===========  ===========  ==========
Window               4 ps step    1 ps step    Difference
===================  ===========  ===========  ==========
equalizer off        3.55 ps      3.43 ps      0.12 ps
equalizer on         8.37 ps      8.53 ps      0.16 ps
===================  ===========  ===========  ==========

Both differences are well under the 6 ps limit, so the settling runs at
the coarse step do not move the figure by much. The judged windows stay
at the fine step.

Longer settling at tt
---------------------

Six updates do not settle the equalizer under this seed, so the on case
was also run for 40 updates at tt (1402 s of CPU)::

   python3 -m clockgen.spread --corner tt --cases on --updates 40

The coarse-step spread of each update rises from 3.7 ps to a peak of
9.1 ps at update 12, and then falls slowly:

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Update   1      6      12     16     20     25     30     35     40
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====
ps       3.73   6.90   9.09   8.30   7.20   6.78   6.10   5.31   5.26
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====

The judged window after 40 updates gives ``spread_ps`` = 5.69 ps, with
the periods 202.42, 203.53, 201.85, 197.84 and 202.26 ps. The ring then
runs at 992.2 MHz, 0.56% below the 997.8 MHz with the equalizer off, and
the mean of ``veq[4:0]`` is 5.0 mV below ``vmid``. The ``level`` outputs
still move by a few mV per update in a slow mode that takes some 40
updates to swing, so 40 updates are not the end of the settling either.

Cause of the spread
-------------------

The equalizer settles where every DVVC reads a zero period difference, so
the spread it leaves is set by the DVVCs' own offsets. We ran the DVVC
block bench on the five DVVC copies of the mismatched netlist, which
carry the same offsets as in the core::

   python3 -m clockgen.spread --corner tt --dvvc-offsets

with ``--corner ss`` and ``--corner ff`` for the other columns.

=====================================  =======  =======  =======
Figure (seed spread-a)                 tt       ss       ff
=====================================  =======  =======  =======
DVVC gain (mV per ps per update)       1.53     0.98     2.42
DVVC 0 offset (ps)                     -6.65    -9.54    -7.47
DVVC 1 offset (ps)                     -3.43    -3.39    -5.11
DVVC 2 offset (ps)                     -0.40    +0.91    -1.22
DVVC 3 offset (ps)                     +2.84    +6.33    +1.48
DVVC 4 offset (ps)                     -1.74    -3.79    -3.27
Offset spread of the five (ps)         9.49     15.87    8.95
Spread that holds every DVVC (ps)      4.77     8.23     4.60
=====================================  =======  =======  =======

At nominal devices the spread of the five offsets is 0.52, 0.44 and
0.50 ps at tt, ss and ff (equalizer document, DVVC block bench). The mean
of the offsets goes to the common-mode loop. The last row solves for the five
periods that hold every DVVC still, with period ``j`` minus period
``j+3`` equal to the DVVC's offset less the mean. At tt that gives
deviations of +1.58, +1.53, +0.11, -3.19 and -0.03 ps from the mean
period. The 40-update run has the same pattern (+0.84, +1.95, +0.27,
-3.74 and +0.68 ps), with period 3 short, and its 5.69 ps is close to
4.77 ps. So the DVVC offsets under 10 mV threshold offsets, and not the
averaging circuits, set the settled spread. At tt they take most of the
6 ps budget and are above the 3 ps stretch goal. At ss the offsets are
larger still, and the settled spread would be about 8.2 ps, over the
limit, even with the equalizer fully settled.

To find which devices set the offsets, we ran the same block bench with
the offsets kept on one group of DVVC devices at a time and the rest at
zero (``--dvvc-offsets --keep REGEX``, tt):

=======================================================  ==================
Devices that keep their offsets                          Offset spread (ps)
=======================================================  ==================
all                                                      9.49
integrator amplifiers and loads (``Namp``, ``Nload``)    6.12
steering pairs (``Nsteer``)                              2.49
source, sink, sink feedback, bias and reset              1.74
window latch and steering drivers                        1.62
=======================================================  ==================

The x and y integrator amplifiers and their loads dominate. They set the
two virtual grounds, ``sum_x`` and ``sum_y``, and a difference between
them changes the steered current on one side against the other. The
equalizer document puts that at 0.06 ps per mV, so the several ps seen
here mean that the two virtual grounds sit tens of mV apart (not read
directly). A DVVC whose two windows are compared on one virtual ground,
or whose virtual grounds are trimmed, should remove most of the spread,
but that is a change to ``spice/dvvc.sp`` and has not been run.

The six-update figures are larger again because of the enable. While
``eq_en`` is low, each ``level`` sits 40 to 60 mV from ``vmid`` (tt;
-45, +10, +24, +58 and -39 mV), because the two-fin reset switch carries
the mismatch current of its own y amplifier. The first updates pass these
levels to the holds, the integrators run further out to between -100 and
+200 mV, and ``veq`` follows over several updates, so the spread grows
for the first 12 updates before the loop pulls it back.

The two suspicions from the review of the first loop were read from the
same runs. The ``level`` outputs spread over about 270 mV in the first
updates, far outside the ±65 mV over which the common-mode sense pairs
are linear, and ``trim`` swings from 0.49 V up to 0.65 V and down to
0.41 V within 15 updates before it settles near 0.43 V. The ``veq``
mean, however, ends within 5 mV of ``vmid`` after 40 updates, so the
compressed mean does not leave a lasting error in this run. Rcouple is visible in the transient.
``veq3`` rose by 14 mV in the first six updates at tt, while the mean of
its own DVVCs (1 and 4) was 31 mV below ``vmid``, because its sense gate
follows ``level3``, which rose to 182 mV above ``vmid``. It carries no
charge at DC, so it slows the settling rather than moving the settled
periods.

Not run
-------

* One seed only. More seeds, which the row needs before the spread can be
  called a property of the design rather than of ``spread-a``, are left
  for a later make target. At about 20 core-minutes a seed and corner,
  ten seeds at three corners take some ten core-hours.
* The settled spread. The 40-update run at tt was the longest, and it had
  not settled. No corner has been run to 64 updates, the settling time
  that the architecture gives.
* The rail cases beyond six updates. The equalizer bench at nominal
  devices needed 16 updates from 0.1 V and 49 from 0.6 V before the
  integrators' mean came back.
* The bench with three ngspice runs at once, and under signoff (``signoff
  sim``). Every run here used the corner header of ``clockgen.deck`` and
  the cells from ``spice/``. The cells that signoff writes into
  ``$SIGNOFF_NETLIST`` give the same mismatched netlist, line for line
  (compared at tt), and its header differs only by ``.option seed=1``.
* The DVVC offsets by device group at ss and ff.
