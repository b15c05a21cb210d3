Phase equalizer
===============

The equalizer keeps the five output periods of the multiplier equal. Each
DVVC integrates the difference between two output periods, each averaging
circuit turns the integrators of two DVVCs into the ``veq`` of one ring
stage, and a common-mode loop holds the mean of ``veq[4:0]`` at ``vmid``,
the value it has during the band search. The architecture's Equalizer
section and findings DR8 and DR9 of the design review set this structure.
The ports and the nets between the blocks are listed in the Equalizer
section of *Blocks and ports*.

One update happens per divided cycle (8 ns at 125 MHz):

======  ==================  ===============================================
Phase   fb                  What happens
======  ==================  ===============================================
phi1    high                every DVVC copies its integrator output onto
                            its two hold capacitors
phi2    low, first 1 ns     each averaging circuit joins its two holds to
                            its share capacitor, five separate groups
phi3    low, rest           each share capacitor updates its ``veq``
======  ==================  ===============================================

While ``eq_en`` is low, the equalizer is reset without touching ``vmid``.
Every DVVC window is held closed, the five y integrators are joined into
one (outputs on ``level_bus``, inputs on ``sum_bus``) and every ``veq`` is
tied to ``level_bus``. The common-mode loop keeps running and holds the
joined levels, and so every ``veq``, at ``vmid``. The differential modes are
cleared, and the first update after ``eq_en`` rises starts from the state
that the equalizer keeps with equal periods. ``vmid`` feeds only gates in
the equalizer, so it no longer moves at the enable (failure note
*Equalizer: the reset loaded vmid and the enable stepped the veq mean*).

DVVC
----

A DVVC sees only rising pulse edges. Its window latch opens with its own
pulse and closes when the next DVVC's window opens, so the window lasts
exactly one output period. DVVC ``j`` compares its own period with period
``j+3``: one current source is steered into the y integrator during the
other DVVC's window, and one sink is steered out of it during its own.
Outside the windows both go to the x integrator. The sink is servoed so
that the x output stays still, which forces the sink to carry the source
current, so the comparison does not rest on two matched sources.

The integrators are Miller integrators. Their inputs are virtual grounds,
so the source and the sink always see the same voltages, which matters
because their output conductance at 0.7 V is a few uS. The y output,
``level``, carries the period difference, about 2 mV per ps per update at
tt, and the holds sample it in phi1.

In reset the windows stay closed, because the steered pulses of one DVVC
would otherwise flow through the joining switches into the integrator of
another. Once the windows run, the steering leaves about 36 nA of charge on
each ``sum_y`` at tt with a 1 GHz ring, which ``trim`` must take up. A
9.1 MOhm feed from vdd supplies that current in reset, so ``trim`` already
sits near its working value when ``eq_en`` rises. The feed is a resistor,
so it matches the steering only at tt (see Weak points).

The sink feedback compares ``out_x`` with mid-supply through a divider of
its own (680 kOhm from ``out_x``, 240 kOhm to each rail). An earlier
divider to ``vmid`` drew a current from the bias block that changed with
the reset.

The two steering pairs are driven between the same two mid-rail levels
(0.13 V and 0.53 V at tt). At the crossing of its two gates every device of
a pair conducts, so both pairs switch at the crossing and measure windows of
the same length. Full-swing drive gave a 20 ps offset (failure note *DVVC:
window edges gave a 20 ps offset*).

Averaging circuit
-----------------

Averaging circuit ``n`` shares one hold of each of its two DVVCs with a
30 fF capacitor in phi2 and passes the result to ``veq[n]`` in phi3. The
``veq`` node sees the stage's own 100 fF filter, so the holds (15 fF) and
the share capacitor are large enough to move ``veq`` by a useful step in
one update.

Each averaging circuit also holds one fifth of the common-mode amplifier.
The five parts share ``cm_mirror`` and ``trim``, and together they compare
the mean of the five sense gates with ``vmid``. Each sense gate follows
the filtered ``level`` through 100 fF above about 1 MHz and its own
``veq`` through 1.5 MOhm below that. Near the loop crossover the amplifier
therefore sees the DVVC outputs, which keeps the slow share and update
steps out of the loop, while at DC it holds the mean of ``veq[4:0]``. The
offsets between ``level`` and ``veq`` (charge injection of the sample,
share and update switches, and the load of the ring stage) are then
inside the loop. The DVVC offsets make all outputs drift together at a
steady rate, so ``trim`` has a proportional path (Rzero) and an integral
one (Cint_cm). ``trim`` returns to every DVVC through an equal 2 MOhm resistor into the y
virtual ground (``Rtrim``, with ``Rtrim_bias`` of 4.1 MOhm to vss), so the
loop acts on the integrators themselves and holds their mean as well.

Nothing else holds the mean of the five integrator capacitors, and an
offset that all DVVCs share would ramp them together to a rail. The loop
corrects exactly that. Because ``veq[n]`` is the mean of two levels, the
mean of ``veq[4:0]`` is the mean of the five levels at DC, and the
correction enters every integrator through the same resistor. We checked
it with the enable bench at tt without the reset feed and with a 4 MOhm
trim path (``--set settle=4 --set after=40``). When the windows start,
the steering adds about 32 nA to every ``sum_y``, which alone would ramp
all five levels together by some 5 mV per update, or 200 mV over the 40
updates. The mean of the levels ended 12 mV below where it started, while
``trim`` moved from 540 mV to 388 mV to carry the shared current.

Wiring
------

A ``veq`` step mostly moves the gap of the next stage, with a decaying
alternation over the gaps after it, so it changes mainly one output period.
We measured that sensitivity on the ring (band 3, tt) and chose the wiring
whose loop modes all lie within 27 degrees of the negative real axis:
averaging circuit ``n`` takes the DVVCs of the periods that contain stage
``n+1``, and DVVC ``j`` compares period ``j`` with period ``j+3``. The
wiring in the architecture (stage ``n``, period ``j+1``) puts the main mode
60 degrees off the axis, and the loop model then grows. The failure note
*Equalizer: the documented mapping was close to unstable on the real ring*
describes the change. The wiring depends on the tuning pairs of
``ring_stage`` and must be checked again if they change.

Results
-------

The enable bench drives the equalizer with five equal pulses at 1 GHz and
fb at 125 MHz, takes ``vmid`` from the bias block and loads every ``veq``
with a parked ring stage. It starts from the operating point of the reset,
lets the reset settle for six updates, raises ``eq_en`` just before an fb
edge and reads five more. Each figure compares the mean over one update
with the mean over the last update before the enable, and
``veq_drift_before_mv`` is the change between the two updates before it::

   python3 -m clockgen.deck benches/eq_enable.sp --corner tt

=========================  ======  ======  ======
Figure                     tt      ss      ff
=========================  ======  ======  ======
``vmid_step_mv``           0.0002  0.0002  0.0002
``veq_step_mv``            0.39    0.65    1.91
``veq_drift_before_mv``    -0.72   0.07    0.00
``veq_rest_mv``            2.78    0.98    0.99
CPU (s)                    115     96      112
=========================  ======  ======  ======

``veq_rest_mv`` is the ``veq`` mean against ``vmid`` before the enable. At
ff a reset of ten updates (``--set settle=10``) gives a step of 2.77 mV, so
the ff figure depends on where the slow ringing of the reset stands. With
pulse 1 moved 2 ps late (``--set shift=2p``, tt), the DVVCs ramp apart
after the enable and the mean still steps by only 0.34 mV. The
same bench with ``--set ring_period=1.333n`` (a 750 MHz ring, tt, and a
10 MOhm feed) gave a step of 0.29 mV against 0.42 mV at 1 GHz. Before the
fix it gave a ``vmid`` step of 5.2 mV and a ``veq`` step of 9.7 mV at tt.

The loop bench at tt (``python3 -m clockgen.loopbench loop --corner tt``,
1350 s of CPU, 725 s of it in the ten transistor cycles) starts the whole
transistor deck in lock from the operating point of the reset and raises
``eq_en`` 1 ns in, before the reset has settled. The PFD phase error of the
ten cycles ran -10.0, 13.7, 32.3, 43.5, 47.3, 44.8, 37.3, 26.5, 13.6 and
-0.5 ps, ``vctrl`` stayed within 0.6 mV, and the spur fit gave -38.3 dBc.
The ``veq`` mean fell by 7.4 mV in the first update and came back to
2.3 mV above its start by the tenth. Before the change the same ten cycles
ran from 0 to -284 ps.

The DVVC rows below come from the DVVC bench after the reset change (113
to 123 s of CPU a corner). The other block rows and the tables of the
equalizer bench were run before it and have not been run again. The new
trim path moved the mean DVVC offset toward zero and widened the spread
of the five from about 0.5 ps to 0.8 to 0.9 ps.

Block benches, here at tt (``--corner ss`` and ``--corner ff`` give the
other columns below)::

   python3 -m clockgen.deck benches/dvvc.sp --corner tt
   python3 -m clockgen.deck benches/avg.sp --corner tt
   python3 -m clockgen.deck benches/phigen.sp --corner ff

The equalizer bench runs the ring at band 3 and a fixed ``vctrl`` of
0.41 V (about 980 MHz at tt), with the multiplier, the divider at N = 8 and its
dummies, the bias block for ``vmid`` and 200 fF on ``ph3`` to slow one
stage. It reads the five output periods over four ring cycles with the
equalizer off, and again 32 and 64 updates after the enable. The ``veq``
mean is read over the last of these windows against ``vmid`` from the bias
block, which sits 4 mV above vdd/2 at tt. The enable kick is the largest
deviation of the ``veq`` mean from ``vmid`` in any single update after the
enable::

   make equalizer CORNER=tt

Setting ``rail`` to 0.1 or 0.6 (``make equalizer-rails``, which passes
``--set rail=...`` to the deck runner) runs the same bench with every ``level`` tied to that voltage, and every ``sum_y`` to its
``sum_x``, for the first 2 ns after the enable. Each integrator then starts
at a rail with its input at the normal operating point, and the bench also
prints the mean and spread of the five ``level`` outputs at the end, the
update after which their mean stays within 5 mV of its final value, and
``trim``.

The block benches print these figures. The DVVC offset is the period
difference that would hold a DVVC still with equal periods. Its mean is
removed by the common-mode loop, and only the spread between the five
DVVCs reaches the output periods.

================================================  ======  ======  ======
Figure                                            tt      ss      ff
================================================  ======  ======  ======
DVVC gain (mV per ps per update)                  2.14    1.28    3.34
DVVC offset, mean of five (ps)                    -0.09   0.25    -0.78
DVVC offset, spread of five (ps)                  0.76    0.78    0.90
DVVC supply current, each (uA)                    69      56      91
Equalizer supply current (uA)                     350     299     458
phigen smallest gap, 10% levels (ps)              94      137     60
phi2 width (ns)                                   1.16    1.43    0.82
================================================  ======  ======  ======

With pulse 1 moved 2 ps late, DVVCs 0 and 3 ramp up, 1 and 2 ramp down and
4 stays. Every ``veq`` then moves by its own amount, which shows that the
five share groups are separate:

======  =======  =======  =======  =======  =======
Corner  veq0     veq1     veq2     veq3     veq4
======  =======  =======  =======  =======  =======
tt      -5.3     +50.6    -4.4     -30.0    -10.9
ss      -1.6     +25.3    -0.3     -17.5    -5.9
ff      -15.9    +99.2    -11.0    -45.4    -26.9
======  =======  =======  =======  =======  =======

The values are in mV from the mean of the five, read 25 updates after the
enable.

The equalizer bench gives:

=========================  ======  ======  ======
Figure                     tt      ss      ff
=========================  ======  ======  ======
``ring_mhz_eq_off``        991.6   604.6   1703.7
``period_err_off_ps``      3.84    6.49    2.29
``period_err_half_ps``     0.83    2.55    0.25
``period_err_on_ps``       0.88    1.65    0.15
``ring_mhz_eq_on``         989.0   605.0   1694.5
``ring_shift_pct``         -0.27   0.07    -0.54
``veq_mean_mv``            -0.53   1.07    -4.53
``veq_kick_mv``            19.1    6.6     16.8
``equalizer_failures``     0       0       0
=========================  ======  ======  ======

``period_err_half_ps`` is read 32 updates after the enable and
``period_err_on_ps`` after 64. The vctrl is fixed, so at ss and ff the ring
runs far from 1 GHz, and these runs check the loop rather than the 1 GHz
point. An update spans fewer ring cycles at ss (4.8 rather than 7.9) and
the DVVC gain is lower, so the loop is slower there.

With the integrators started at a rail (``make equalizer-rails``, tt) they
come back and the period error reaches about the same value as in the
normal run:

=============================  ======  ======
Figure                         0.1 V   0.6 V
=============================  ======  ======
``period_err_half_ps``         1.15    1.28
``period_err_on_ps``           0.88    1.03
``level_mean_mv``              3.5     -4.2
``level_spread_mv``            54.1    50.0
``level_return_updates``       16      49
``trim_mv``                    74.1    69.8
``veq_mean_mv``                3.3     -4.2
``veq_kick_mv``                99.6    121.5
=============================  ======  ======

Weak points
-----------

* The ``veq`` mean still steps by 1.9 to 2.8 mV at ff. The reset feed is a
  resistor sized at tt, and the charge that the steering leaves on
  ``sum_y`` grows faster toward ff than the feed does. A 7.5 MOhm feed
  brings ff to -2.3 mV but tt to +2.5 mV, so no resistor meets 1 mV at
  every corner. A feed that tracks the steering, or a common-mode
  amplifier with far more than its present DC gain of about 18, would
  remove it. Neither has been built.
* In the loop bench the ``veq`` mean fell by 7.4 mV in the first update,
  which the enable bench does not show even when ``eq_en`` rises two
  updates after the operating point (1.5 mV). The likely cause is the ring
  starting from its kick, whose tuning gates then kick charge back onto
  ``veq`` while the parked stages of the enable bench do not. The largest
  phase error of the ten cycles (47.3 ps) is still above the 25 ps of the
  row short_held.
* At tt the reset is still settling when ``eq_en`` rises (-0.7 mV in the
  last update before it), so the tt figure depends on how long the reset
  has run. The common-mode loop rings slowly in reset after the operating
  point, and a longer run at tt (24 updates after the enable, 10 MOhm feed)
  ended 1.4 mV below the reset value.
* The integrators leak through the trim resistors, because the finite gain
  of their amplifiers moves the y virtual ground with the output. The 2 MOhm
  trim path and the 4.1 MOhm bias path load ``sum_y`` with 0.74 uS against
  0.5 uS before, so the leak is about 1.5 times faster than the 43 updates
  measured at tt with 4 MOhm on both, and the residual of a stage error
  grows with it. The equalizer bench has not been run since.
* The spread of the five DVVC offsets at nominal devices grew from about
  0.5 ps to 0.8 to 0.9 ps with the 2 MOhm trim path. We have not separated
  this from the faster leak, which makes the bench's rates depend on where
  each level sits.
* Every run here is at nominal devices. The effect of the 10 mV threshold
  offsets has not been run. From the bench figures we expect a few tenths
  of a ps of offset per DVVC, from the mismatch of the two virtual grounds
  (now about 0.06 ps per mV through the 2 MOhm path) and of the window
  inverters.
* The common-mode amplifier holds the ``veq`` mean 1 to 3 mV above ``vmid``
  (``veq_rest_mv``), because it must drive the trim loads.
* The ring shift at the enable has not been measured since the reset
  change. The enable bench has no ring, and the equalizer bench with the
  ring costs about an hour a corner. With about 5% of stage delay for
  0.1 V of ``veq``, a 1 mV step of the mean moves the ring by about 0.05%.
* The window latches are dynamic. In reset they are held closed, so a deck
  that starts with ``eq_en`` low has a DC operating point, but a deck that
  starts with ``eq_en`` high must start them closed (``window_b`` at vdd)
  with ``.ic``.
