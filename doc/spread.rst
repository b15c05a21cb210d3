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
device line. The bench names that file in its output. The core has 724 devices.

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

One update takes one divided cycle, 8 ns. The equalizer cases run ten
updates, which the sampled update's radius of about 0.5 (equalizer
document) takes to 1% of a start error, at a 6 ps maximum step. Each
judged window then starts from that run's final node voltages and runs at
a 1 ps maximum step (200 points an output cycle) over eight ring cycles,
which is one update, so the update's own ripple is averaged in. The off
case needs no settling, and its window starts from the tuning run's final
state. The bench prints the coarse-step spread of every update of each
equalizer case (``spread_update{k}_ps``, ``rail_low_spread_update{k}_ps``,
``rail_high_spread_update{k}_ps``).

Every transient uses KLU with ``chgtol=1e-19`` and no ``rshunt``. A run
whose step collapses is repeated once at half its step, and the bench says
so. The full core costs about 6.8 s of CPU a nanosecond at the 6 ps
settling step and 7 s at the fine step. A 10 ps settling step with
``chgtol=1e-18`` was tried at tt and ran at about 8 s a nanosecond of
wall time over its first 6 ns, so the step is not a useful lever: the
ring's edges set the cost.

Results
-------

Every figure is from transistors (schematic) with seed ``spread-a``.

==============================  ===========  ============
Figure                          tt           ss
==============================  ===========  ============
Run                             design run   signoff sim
Band, ``vctrl`` (V)             2, 0.2978    0, 0.3325
``spread_off_ps``               12.58        9.27
``spread_ps``                   4.21         12.40
``rail_low_spread_ps``          not run      5.36
``rail_high_spread_ps``         not run      11.92
``rail_spread_ps``              not run      11.92
``ring_mhz_off``                1049.5       1011.0
``ring_mhz_on``                 1052.8       928.0
``veq_mean_mv``                 about -8     -173.4
``level_mean_mv``               not printed  -141.6
CPU (s)                         not written  2198
==============================  ===========  ============

The tt column is ``python3 -m clockgen.spread --corner tt --workers 3
--check-step --out build/spread/r1_tt`` at 84e0adb. Its rail cases stopped
on node names of the former DVVC (failure note *Spread bench: the rail
cases named integrator nodes that no longer exist*), so the bench printed
nothing, and the on and off figures were read from its finished runs with
the bench's own functions. The ss column is ``signoff sim
signoff/clockgen.toml spread --corner ss --out build/signoff_spread_ss`` at
66a454d (873 s of wall time, three runs at once). At ff, ``python3 -m
clockgen.spread --corner ff --workers 2 --out build/spread/r2_ff`` at
66a454d stopped in its tuning ("band 6 needs vctrl 72.923 V"), because two
tuning points gave nearly the same frequency and the secant step ran away.
tt and ff were not run through signoff sim for lack of time.

The coarse-step spread of each update (ps), update 0 being the first after
the enable:

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Case       0      1      2      3      4      5      6      7      8      9
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt on      13.20  11.19  8.11   6.59   5.52   4.75   4.50   4.39   4.35   4.23
ss on      9.88   6.51   7.06   12.99  13.69  13.22  12.79  12.59  12.37  12.17
ss low     10.06  7.84   8.05   7.94   7.76   7.56   7.25   6.82   6.36   6.00
ss high    9.88   6.41   4.80   12.07  13.63  13.14  12.62  12.39  12.18  12.11
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

At tt the equalizer settles as the update's radius predicts, from 13.2 ps to
4.2 ps in about seven updates, while the common-mode loop brings the ``veq``
mean from about -50 mV in reset to near ``vmid``. The remaining 4.2 ps are
held by the DVVCs' own offsets under the seed: the five levels end from
-151 to +135 mV about ``vmid``.

At ss the equalizer does not settle. Four of the five levels reach about
-290 mV from ``vmid`` within four updates, which is their rail, and the
``veq`` mean follows to -173 mV, so the ring falls from 1011 to 928 MHz.
The common-mode loop does not hold the mean of the integrators against the
shared pull of the DVVC offsets there, which is the reset and common-mode
fault of the equalizer document. The spread then rests on the periods that
the railed stages leave.

With the judged window read at the 4 ps step as well (``--check-step``, tt,
same node voltages), the on window gives 4.18 ps against 4.21 ps at 1 ps,
and the off window 12.62 ps against 12.58 ps, so the settled state is read
the same at either step.

Run of 6cd023a at tt
--------------------

With the DVVC's common-mode amplifier, the window latch held closed before
the start, 12.5 fF integrating capacitors and 1.25 MOhm trim resistors
(``python3 -m clockgen.spread --corner tt --out build/spread/s3_tt``, ten
updates, schematic, seed ``spread-a``):

==============================  =========
Figure                          tt
==============================  =========
Band, ``vctrl`` (V)             3, 0.3815
``spread_off_ps``               9.54
``spread_ps``                   1.42
``rail_low_spread_ps``          1.28
``rail_high_spread_ps``         1.58
``rail_spread_ps``              1.58
``ring_mhz_off``                1011.9
``ring_mhz_on``                 983.6
``veq_mean_mv``                 +6.6
``level_mean_mv``               +10.2
CPU (s)                         7212
==============================  =========

The coarse-step spread of each update (ps) beside the model's spread after
that many updates (``python3 -m clockgen.eqpredict``, with the tt matrix of
the equalizer document, alpha x beta 0.838, a lag of 0.81 ns, and the gain
of 11.27 mV/ps/update and five offsets of ``make spread-dvvc`` at tt):

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Case       0      1      2      3      4      5      6      7      8      9
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
on         8.58   6.96   2.99   2.78   2.87   2.39   1.58   1.25   1.09   1.52
model      9.54   2.78   1.28   1.63   1.07   0.61   0.55   0.60   0.65   0.66
low        12.58  12.34  7.88   1.80   5.69   5.36   4.64   3.24   1.65   1.26
high       8.13   7.40   3.23   2.08   2.68   2.24   1.55   1.31   1.27   1.54
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The judged window after ten updates reads 1.42 ps on the bench and the
model 0.65 ps. The model settles about twice as fast as the bench in the
first updates; it leaves out the hold ripple on the levels, the settling
behind ``Rveq`` and the ring's own mismatch in the sensitivity matrix,
which is read at nominal devices. The rail cases come back from both rails
within about eight updates, the trim loop carrying the common offset. The
levels end from -144 to +125 mV about ``vmid``: they take up the ring's
stage mismatch, and the ``veq`` from -60 to +36 mV.

The run took 7,212 s of CPU in 13 ngspice runs and 2,878 s of wall time,
three at once: 1,795 s for the longest settling run, about 22 s of CPU a
nanosecond of the core. The ss and ff runs of this design were stopped
after their tuning (ss band 0, 0.3166 V; ff band 6, 0.3584 V, so the ff
tuning that ran away at 66a454d now lands), since at this cost they would
not change the decision below.

CPU
---

The 1,669 devices of the core at 6cd023a, against 489 in the product, set
its cost, not the run lengths: the DVVC's unit devices and common-mode
amplifier are 1,413 of them. At 7,212 s a corner the bench alone would
take twice CI's whole CPU of 10,629 s over three corners, and the loop
bench carries the same core. The design is not adopted for that reason
(failure note *Equalizer: the unit-device DVVC costs four times the CPU*).

The ss run of 66a454d took 2198 s of CPU: 1593 s in the three settling runs of ten
updates (522 to 544 s each), 530 s in the four judged windows and 75 s in
tuning. That is about twice the 1,000 to 1,250 s of the six-update bench,
and over the aim of keeping it there. Ten updates of three cases are about
80 ns of the core each, and the core's cost is set by its edges rather than
the step. The levers left are fewer equalizer cases with settling (a rail
case that starts from the on case's state) and fewer updates once the
reset holds the mean, since the tt run was settled after seven.
