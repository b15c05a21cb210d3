Phase equalizer
===============

The equalizer keeps the five output periods of the multiplier equal. Each
DVVC integrates the difference between two output periods, each averaging
circuit puts a weighted mean of three DVVC levels onto the ``veq`` of one
ring stage, and a common-mode loop holds the mean of ``veq[4:0]`` at
``vmid``. The loop is sampled. It updates once per divided cycle (8 ns at
125 MHz for every N), and the architecture's section "After the control
logic and model" asks that its slowest mode contract by at most 0.6 an
update at every corner, so that it settles within about ten updates.

One update runs in three non-overlapping phases from ``fb``:

======  =====================  ===============================================
Phase   fb                     What happens
======  =====================  ===============================================
phi1    high (about 3.9 ns)    each averaging circuit samples its three DVVC
                               levels onto holds of 140, 70 and 70 fF
phi2    low, first 0.3-0.7 ns  the three holds of each circuit are joined
phi3    low, rest              the joined holds are put onto ``veq``
======  =====================  ===============================================

While ``eq_en`` is low, the DVVC windows are held closed, the five
integrators are joined onto ``level_bus`` and every ``veq`` is tied to
``level_bus`` through ``Nrest``. The common-mode loop keeps running in
reset, so the levels and ``veq`` are meant to rest at ``vmid`` when
``eq_en`` rises. ``vmid`` drives only gates in the equalizer.

Averaging circuit
-----------------

The holds are sampled straight from the DVVC levels and shared straight
onto ``veq``, with no share capacitor between them. Together they are
280 fF, several times what ``veq`` carries (the stage's ``Ceq`` of 50 fF
behind ``Rveq``, the gates of the tuning pair and the wiring), so one update
moves ``veq`` most of the way to the weighted mean. The charge of the
three holds is conserved in phi2, so their capacitance-weighted mean is
what reaches ``veq`` in phi3 even if the share is not complete. The share
is still made complete (``eq_beta`` near 1), because an incomplete one
leaves part of the step to the time constant of phi3.

The weights are set by the hold sizes: 1/2 for the DVVC of the period that
the stage mainly moves and 1/4 for each of two others. The specification
calls the averaging "the mean of neighbouring DVVC outputs". We use a
weighted mean because, with the measured sensitivity of the periods to
``veq`` (below), the equal means do not give a loop that settles fast:

=================================  ===================================  ============
Averaging circuit ``n`` takes      Loop modes at tt (ps per mV, angle)  Best radius
=================================  ===================================  ============
1/2 of 3n+2, 1/4 of 3n+4 and 3n+1  0.070 at ±5°, 0.074 at ±3°           0.489
1/2 of 3n+2, 1/2 of 3n+4           0.056 at ±81°, 0.112 at ±13°         0.99
1/3 of each of 3n+2, 3n+4, 3n+1    0.038 at ±27°, 0.074 at ±23°         0.69
=================================  ===================================  ============

The angles are taken from the negative real axis, the radius is that of the
sampled update below with the tt update figures, at its best DVVC gain.
DVVC ``j`` compares period ``j`` with period ``j+2`` (ports ``own``,
``next``, ``ref``, ``last`` on pulses ``j`` to ``j+3``), and its level must
rise when period ``j`` is the longer one. DVVC ``j`` then feeds stages
``2j+1`` (1/4), ``2j+2`` (1/2) and ``2j+3`` (1/4), and each DVVC level
carries 280 fF of holds in phi1.

The switches are nmos_slvt devices. Near mid-rail their gates have little
overdrive, so the join switches have 3 fins each. With 1 fin the share
reached only 0.67 of the way at ss (failure note *Equalizer: the share of
the holds was incomplete at ss*). Every update switch injects charge onto
``veq`` when phi3 opens. This kickback is read by a second run of the
update deck with every hold at ``veq`` (``veq_kick_mv``): -0.35 to -0.60 mV
an update, the same in all five circuits, against a 10 mV step of the
weighted mean in the first run. Its common part is taken up by the
common-mode loop, and its mismatch between the five circuits acts like a
small DVVC offset.

Sampled update
--------------

We model one update on the levels ``L``, the ``veq`` values ``V`` and the
``veq`` of the update before, ``V'``::

   L  <- L + K D S ((1 - lag) V + lag V')
   V' <- V
   V  <- V + a (W L - V)

``S`` is the measured 5 x 5 sensitivity of output period ``j`` to ``veq n``
(ps per mV), ``D`` forms the difference of period ``j`` and period ``j+2``,
``W`` holds the hold weights, ``K`` is the DVVC gain (mV of level per ps of
period difference per update) and ``a`` is ``eq_alpha_beta`` from the update
deck. ``lag`` is the fraction of the update from the end of phi1 to the
start of phi3 (``update_lag_ns`` over 8 ns), during which the DVVCs still
read the periods of the old ``veq``. The sum of the levels is conserved by
this update, since the common-mode loop alone holds it. The radius is the
largest eigenvalue magnitude of the 15 x 15 update matrix with that mode
left out. ``clockgen.eqbench`` (functions ``update``, ``tune``,
``sensitivity``, ``radius`` and ``gain_range``) computes it at the
corner it is given, so the model bench can call it with its own corner.

The update deck (``benches/avg.sp``) runs one averaging circuit with its
phases from ``phigen``, three levels through 5 kOhm with hold a 20 mV above
holds b and c, and a parked ring stage as the load of ``veq``. It measures
the share (``eq_beta``, how far holds b and c move to the weighted mean in
phi2), the update (``eq_alpha``, how far ``eq_gate`` moves to the shared
mean, read 0.8 ns after phi3 opens so that the kickback is included and
then taken out), and their product ``eq_alpha_beta`` against the held mean.

The sensitivity runs tune the ring to 1 GHz at N = 8 with ``vctrl`` and
``veq`` at vdd/2 and ``vcoarse`` moved, which is where the slow path leaves
the ring once the loop has settled. They then step each ``veq`` by +20 and
-20 mV in turn (five runs side by side, 2 ps maximum step) and read the
five output periods over four ring cycles at each step.

Results
-------

Every figure here is from transistors (schematic), with nominal devices.
The update and the matrix were made at commit 84e0adb with::

   python3 -m clockgen.eqbench --corner tt --out build/eqbench2/tt

(``--workers 2`` at ss and ff). The same update figures come from
``python3 -m clockgen.deck benches/avg.sp --corner tt``.

===========================================  ======  ======  ======
Figure                                       tt      ss      ff
===========================================  ======  ======  ======
``eq_beta``                                  0.983   0.963   0.992
``eq_alpha``                                 0.839   0.838   0.833
``eq_alpha_beta``                            0.838   0.838   0.832
``update_lag_ns``                            0.81    1.16    0.53
``veq_kick_mv``                              -0.46   -0.35   -0.60
Tuning: band, ``vcoarse`` (V)                3, 0.370  0, 0.331  6, 0.373
Sensitivity, main entries (ps per mV)        -0.105 to -0.107  -0.100 to -0.107  -0.121 to -0.123
Radius at K = 7 mV/ps/update                 0.489   0.515   0.491
Radius at K = 14.4 (DVVC of 2ece289 at tt)   0.535   0.574   0.534
Best radius (at K)                           0.489 (6.8)  0.514 (6.7)  0.490 (6.4)
K for a radius of 0.6 or less                4.7-23.4  4.8-17.3  4.1-22.9
CPU of the bench (s)                         265     284     416
===========================================  ======  ======  ======

So a DVVC gain from 4.8 to 17.3 mV per ps per update meets the 0.6 radius at
every corner, a 3.6-times range. The measured matrices (rows are output
periods, columns ``veq[4:0]``, ps per mV):

tt::

   -0.0263  -0.1060  +0.0024  -0.0121  +0.0151
   -0.0129  +0.0159  -0.0274  -0.1073  +0.0020
   -0.1055  +0.0029  -0.0107  +0.0160  -0.0250
   +0.0172  -0.0257  -0.1053  +0.0036  -0.0117
   +0.0018  -0.0127  +0.0163  -0.0278  -0.1066

ss::

   -0.0284  -0.1056  -0.0006  -0.0152  +0.0112
   -0.0159  +0.0100  -0.0296  -0.1065  -0.0014
   -0.0998  +0.0053  -0.0083  +0.0170  -0.0226
   +0.0159  -0.0235  -0.1003  +0.0046  -0.0099
   +0.0000  -0.0137  +0.0116  -0.0273  -0.1045

ff::

   -0.0312  -0.1225  +0.0064  -0.0139  +0.0171
   -0.0109  +0.0174  -0.0301  -0.1208  +0.0075
   -0.1212  +0.0050  -0.0104  +0.0175  -0.0311
   +0.0184  -0.0275  -0.1225  +0.0052  -0.0130
   +0.0052  -0.0128  +0.0162  -0.0277  -0.1217

The lag leaves out the time constant of ``Rveq`` and ``Ceq``. Adding
0.25 ns to it moves the radius at K = 7 to 0.502, 0.527 and 0.507.

The phase generator (``python3 -m clockgen.deck benches/phigen.sp``,
84e0adb, 7 to 9 s of CPU):

===================================  ======  ======  ======
Figure                               tt      ss      ff
===================================  ======  ======  ======
phi1 width (ns)                      3.87    3.81    3.91
phi2 width (ns)                      0.48    0.68    0.31
phi3 width (ns)                      3.21    2.87    3.48
Smallest gap, half-supply (ps)       115     168     74
Smallest gap, 10% levels (ps)        98      141     63
===================================  ======  ======  ======

Common mode
-----------

Each averaging circuit holds one fifth of the common-mode amplifier. The
five parts share ``cm_sense``, ``cm_tail``, ``cm_mirror`` and ``trim``.
``cm_sense`` is the mean of the five levels through equal 500 kOhm
resistors (each circuit senses its half-weight level, so every DVVC counts
once), which at DC is the mean of the five ``veq``. ``trim`` returns to
every DVVC integrator through equal resistors, with ``cm_mirror`` as their
``trim_ref``, so the loop acts on the integrators themselves and alike in
all five. An offset common to the five DVVCs therefore moves ``trim``
rather than ramping the levels together to a rail.

Each DVVC also holds its own output common mode, the mean of ``level`` and
``out_r``, at ``vmid`` with an error amplifier on its load gates (commit
4881b0d), so the mean loop above only carries the differential.

The enable bench (``python3 -m clockgen.deck benches/eq_enable.sp --corner
X``, about 720 s of wall time a corner) gave, schematic, nominal devices:

==========================  =======  =======  =======  ==========================
Figure (mV)                 tt       ss       ff       Design
==========================  =======  =======  =======  ==========================
``veq_rest_mv``             -162.7   +55.0             84e0adb
``veq_step_mv``             45.2     24.0              84e0adb
``veq_rest_mv``             +2.17    -84.9    -6.36    4881b0d
``veq_step_mv``             2.64     35.2     5.84     4881b0d
``veq_rest_mv``             +1.86    -0.45    +1.61    6cd023a
``veq_step_mv``             1.03     1.49     2.43     6cd023a
``vmid_step_mv``            0.003    0.002    0.006    6cd023a
==========================  =======  =======  =======  ==========================

At 4881b0d the fall at ss was not in the common mode: a copy of the bench
that printed DVVC 0's nodes an update at a time read ``out_gate`` within
5 mV of ``vmid`` but a differential of 200 mV, with ``trim`` at its rail.
The window latch had come up open in the operating point and poured the
source into one bucket for 0.5 ns. At 6cd023a ``Nshut`` holds the latch
closed while ``run`` is low, and the trim resistors of 1.25 MOhm give the
mean loop a time constant near one update (failure note *DVVC: an open
window latch at the start, and a slow mean loop*). The enable still moves
the mean by 1.0 to 2.4 mV over the first updates, against the 1 mV target;
``make loop-open``, the check with the ring running, was not run on this
design.

Gain, offsets and radius at 6cd023a
-----------------------------------

``make spread-dvvc`` (the DVVC bench on the mismatched copy, seed
``spread-a``) with the integrating capacitors at 12.5 fF, run before the
trim resistors changed (they carry only the common mode), and the radius
from ``clockgen.eqbench.radius`` with the matrices, alpha x beta and lag of
the results above:

=======================================  ======  ======  ======
Figure                                   tt      ss      ff
=======================================  ======  ======  ======
``dvvc_gain_mv_per_ps``                  11.27   6.08    17.55
``dvvc_offset_spread_ps``                1.22    1.82    1.39
``level_mean_mv``                        +40.6   +35.8   +35.3
``equalizer_current_ua``                 309     256     418
Radius at that gain (model)              0.513   0.517   0.557
Radius with 0.25 ns more lag (model)     0.534   0.525   0.591
=======================================  ======  ======  ======

So the slowest mode contracts by 0.56 an update or better at every corner,
and the five offsets spread by under 2 ps at every corner.

Weak points
-----------

* Cost. The DVVC's input pair and loads are 32 one-fin units a side, and
  its common-mode amplifier 48 more devices, so the core that the spread
  and loop benches simulate grows from 489 to 1,669 devices. The spread
  bench at tt took 7,212 s of CPU (spread document, *Run of 6cd023a at tt*) against 1,387 s for
  the product's equalizer in the CI of 234c58a, which CI cannot carry
  (failure note *Equalizer: the unit-device DVVC costs four times the
  CPU*). This design is therefore not adopted.
* The enable moves the ``veq`` mean by 1.0 to 2.4 mV on the block bench.
* The model leaves out the ripple of the holds on the DVVC levels in phi1
  (280 fF on each level) and the settling of ``eq_gate`` behind ``Rveq``;
  its spread update by update runs ahead of the bench's (spread document, *Run of 6cd023a at tt*).
* Every block figure here is at nominal devices but the DVVC offsets.
