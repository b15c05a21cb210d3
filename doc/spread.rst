Period spread with mismatch
===========================

The spread bench runs the oscillator core (``clockgen_osc``: the ring, the
edge detectors, the combiner, the output buffer, the equalizer and the
divider at N = 8 with its nine dummies) at 5 GHz, with a threshold offset
on every transistor. It reads the five output periods of a ring cycle, each
averaged over eight ring cycles, and prints their peak-to-peak with the
equalizer off, with the equalizer on, and with the DVVC integrators
started near each rail. The spine load is 200 fF, and ``vmid`` comes from
a 5 kOhm source at vdd/2 with 2 pF, which is how the bias block's divider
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
device line. The bench names that file in its output. The 509 devices of
the core get offsets with a mean of 0.1 mV and a standard deviation of
9.4 mV.

Operating point
---------------

The ring must run at 1 GHz with this seed, so the bench searches for the
band and ``vctrl`` at the corner with the equalizer off. It measures
band 3 at vdd/2, moves by band steps of 19% towards the target, and then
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

The full core costs about 5 s of CPU a nanosecond at the coarse step, so
one update costs about 40 s per case. The bench runs its cases side by
side, at most three ngspice runs at once, and uses six updates so that a
corner stays under 20 core-minutes. ``--updates`` and ``--cases`` run a
longer settling, and ``--check-step`` adds the off and on windows at the
coarse step.

Results
-------

Each column is one run of the bench with its defaults (six updates), made
with ``python3 -m clockgen.spread --corner CORNER --workers 1``, the three
corners side by side on this machine with other simulations beside them.
These runs had a 25 fF ``Cint_y`` in the DVVC, twice the present gain.
The DVVC was returned to 50 fF afterwards because the enable bench
stepped by 2.66 mV at tt with 25 fF (equalizer document), and the bench
has not been run at every corner since.

==============================  ========  ========  ========
Figure                          tt        ss        ff
==============================  ========  ========  ========
Band                            3         0         6
``vctrl`` (V)                   0.4076    0.3353    0.3941
``spread_off_ps``               9.99      10.35     10.65
``spread_ps``                   6.29      7.71      6.62
``rail_low_spread_ps``          8.40      10.64     6.80
``rail_high_spread_ps``         7.31      8.30      6.90
``rail_spread_ps``              8.40      10.64     6.90
``ring_mhz_off``                996.0     993.7     1000.9
``ring_mhz_on``                 999.0     990.7     1001.6
``veq_mean_mv``                 -7.6      -13.8     -8.8
Ring with the low rail (MHz)    966.0     954.5     983.4
Ring with the high rail (MHz)   1042.1    1031.3    1033.7
CPU (s)                         1180      1064      1357
Longest run (s of CPU)          240       214       264
==============================  ========  ========  ========

``spread_ps`` is over the 6 ps limit at every corner, and so is
``rail_spread_ps``. Neither is a settled figure. The coarse-step spread of
each update in the on case still falls at every update:

======  =====  =====  =====  =====  =====  =====
Corner  1      2      3      4      5      6
======  =====  =====  =====  =====  =====  =====
tt      9.50   9.37   8.68   8.18   7.22   6.94
ss      10.16  10.08  9.78   9.42   8.99   8.48
ff      10.17  9.55   8.35   8.00   7.53   6.75
======  =====  =====  =====  =====  =====  =====

The six-update figure is therefore set by how fast the equalizer pulls in
the 10 ps of unequalized spread, and not by the DVVC offsets (next
section), which would hold a spread of 1.7 to 5.4 ps. Two things slow it.
Each averaging circuit moves its ``veq`` only part of the way to its
holds in one update, and under mismatch the five levels leave the reset
40 to 100 mV apart (tt: -65, -26, +35, +38 and -10 mV), because the five
y amplifiers fight through the one-fin joining switches. The first
updates spend their correction on that start. With the equalizer of the
earlier CI run the figures were 6.28, 8.37 and 3.52 ps.



With the present 50 fF ``Cint_y`` the on case alone gave 7.45 ps at tt,
and its coarse spread fell by only about 0.4 ps an update, from 9.5 ps to
7.7 ps. With the windows held closed in reset and the fixed reset feed
it gave 7.52 ps. Both were run with ``--cases on`` on a copy of the DVVC
before the window keeper was added, and the full tt run of the
same design (three runs at once, 1112 s of CPU, 475 s of wall time) gave
7.44 ps, with 9.93 ps off and 11.29 and 7.80 ps for the low and high
rails.

Coarse and fine step
--------------------

A tt run of an earlier design with ``--check-step`` also read both judged
windows at the coarse step, from the same node voltages:

===================  ===========  ===========  ==========
Window               4 ps step    1 ps step    Difference
===================  ===========  ===========  ==========
equalizer off        3.55 ps      3.43 ps      0.12 ps
equalizer on         8.37 ps      8.53 ps      0.16 ps
===================  ===========  ===========  ==========

Both differences are well under the 6 ps limit, so the settling runs at
the coarse step do not move the figure by much. The judged windows stay
at the fine step.

DVVC offsets
------------

The equalizer settles where every DVVC reads a zero period difference, so
the spread it leaves is set by the DVVCs' own offsets. The DVVC block
bench runs on the five DVVC copies of the mismatched netlist, which carry
the same offsets as in the core::

   make spread-dvvc CORNER=tt

The offsets below were read on the present DVVC. With the trial 25 fF
``Cint_y`` the offset spreads were 2.98, 5.55 and 3.03 ps, and with 50 fF
before the reset change (window set device still stacked, no keeper)
3.39, 5.58 and 3.62 ps. The rise at ss to 7.72 ps comes mostly from
DVVC 3 and has not been traced.

=====================================  =======  =======  =======
Figure (seed spread-a)                 tt       ss       ff
=====================================  =======  =======  =======
DVVC gain (mV per ps per update)       1.26     0.87     1.99
DVVC supply current, each (uA)         50.9     42.0     66.8
DVVC 0 offset (ps)                     -2.32    +5.82    -1.77
DVVC 1 offset (ps)                     -2.32    +2.05    -2.16
DVVC 2 offset (ps)                     -0.60    +3.09    +0.01
DVVC 3 offset (ps)                     +0.79    +9.77    +0.87
DVVC 4 offset (ps)                     -1.65    +4.76    -1.01
Offset spread of the five (ps)         3.11     7.72     3.03
Spread that holds every DVVC (ps)      2.01     5.40     1.68
Before the fix: offset spread (ps)     10.90    17.58    8.95
Before the fix: spread that holds      4.77     8.23     4.60
=====================================  =======  =======  =======

The mean of the offsets goes to the common-mode loop, and only their
spread reaches the periods. The row "spread that holds every DVVC" solves
for the five periods at which every DVVC stands still, with period ``j``
minus period ``j+3`` equal to the DVVC's offset less the mean. The
earlier values of that row (and the ff offset spread) come from the
design before the last reset change. Before the fix the same bench read a spread
of 10.9 ps at tt and 17.6 ps at ss. The cause was the output conductance
of the DVVC's source and sink. The two virtual grounds differ by the
offsets of their amplifiers, and each steering pair's offset moves the
node it switches, so the steered current differed between the two sides
(0.2 ps per mV of virtual-ground difference). The source and the sink are
now cascoded, and the amplifiers, their loads and the sink feedback were
changed to hold the two virtual grounds closer. The failure note *DVVC:
threshold offsets gave each DVVC several ps of offset* lists every
attempt with its figure.

With a 40-update run of the earlier design at tt
(``make spread-long CORNER=tt``) the spread peaked at 9.1 ps at update 12
and was 5.69 ps after 40 updates, close to the 4.8 ps that its DVVC
offsets predicted, so the offsets set the settled spread.

Rail starts
-----------

In the rail cases the common-mode loop brings the levels back by about
20 mV an update, and the ``veq`` mean is still 40 to 80 mV off
``vmid`` after six updates, so the ring runs 2 to 5% off 1 GHz (table
above). The low rail is the worse one at tt and ss, and there the spread
first grows for three updates before it falls (tt: 9.92, 10.52, 10.84,
10.76, 10.32 and 9.71 ps). A start-up gear, in which the sequencer keeps
the common-mode loop fast for the first updates after ``eq_en`` (for
example a smaller trim resistor switched in), should bring the levels
back within the six updates. It has not been built or run.

Not run
-------

* One seed only. More seeds, which the row needs before the spread can be
  called a property of the design rather than of ``spread-a``, are left
  for a later make target.
* The settled spread with this design. No run has gone past six updates,
  and the six-update figure is still falling at every update.
* The bench under signoff (``signoff sim``). Every run here used the corner
  header of ``clockgen.deck`` and the cells from ``spice/``.
* The DVVC offsets by device group for this design. The groups of the
  attempts are in the failure note.
