Phase-domain model
==================

The model describes the loop in terms of phase. The PFD and pump turn the
phase error into charge on the filter, the filter turns it into
``vctrl``, and the ring integrates its frequency into phase. The ring's
frequency has two inputs: the fast path from ``vctrl`` and the slow path,
``coarse_tune``, which carries ``vctrl`` into ``vcoarse`` far below the loop
bandwidth. The divider brings the phase back to the PFD once every
reference cycle. The equalizer trims the five stage delays through its own
sampled loop. Every parameter comes from block runs at the same corner,
made by the model bench (``clockgen/modelbench.py``), and the model itself
is ``clockgen/model.py``. It gives the loop bandwidth and peaking at both
lock points, the random jitter by source, the response to a phase step,
the equalizer's contraction and period spread update by update, and the
cold-start time through the control logic's states. All of these are model
figures, not schematic ones.

Loop equations
--------------

With the pump current Icp, the filter's R, C1 and C2, the band's fast and
coarse gains Kf and Kc (Hz/V), the slow path's transfer H(s) and load Y(s),
the divide ratio N and the reference period Tref, the open loop is

.. math::

   A(s) = \frac{I_{cp}}{2\pi} \cdot Z'(s) \cdot
          \frac{2\pi \left(K_f + K_c H(s)\right)}{s} \cdot
          \frac{1}{N} \cdot e^{-s T_{ref}/2}

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\left(1 + s R \frac{C_1 C_2}{C_1 + C_2}\right)},
   \qquad Z'(s) = \frac{1}{1/Z(s) + Y(s)}

The delay of half a reference period stands for the PFD, which samples the
phase once a cycle. The closed loop from reference phase to output phase,
divided by N, is A/(1 + A). The bandwidth is the frequency at which it falls
3 dB below its low-frequency value, and the peaking is its largest gain in
dB. Both are read on a grid of 4000 points from 1 kHz to Fref/2. With the
slow path, C2 and the delay taken out, the model gives the textbook
type-II loop exactly, and the unit tests check it against the closed forms.

Slow path
---------

The slow path is a first-order block from ``vctrl`` to ``vcoarse``,
H(s) = g / (s + p), with a load Y(s) on ``vctrl`` and a capacitance on its
output node, and both forms that the design may take are parameters of the
same dictionary (``slow_path``):

============  =======================  ============================================
Form          Made by                  Meaning
============  =======================  ============================================
lowpass       ``lowpass_path(R, C)``   g = p = 1/(2 pi R C), Y = (1 - H)/R, today's
                                       4 MOhm and 16 pF
integrating   ``integrating_path(fu,   ``vcoarse`` integrates ``vctrl`` - vmid with
              C, leak)``               unity gain at fu, p = leak (0 by default),
                                       no load
============  =======================  ============================================

The model bench measures it rather than reading the netlist. An AC source
on the slow path's input, with preset low, gives H and Y, and an AC current
into ``vcoarse`` gives the node's capacitance. The bench fits g and p and
fails when the fit is off by more than 2% anywhere from 10 Hz to 1 MHz, so
a path of higher order stops the bench rather than being modelled wrong.
Today's fit returns the netlist's R and C exactly at every corner.

The ring's gain from ``vctrl`` is Kf + Kc H(s), a doublet. For the lowpass
its pole is 1/(2 pi R C) and its zero (1 + Kc/Kf) times that: 2.49 and 9.0
to 10.0 kHz at tt, 1.73 and 5.6 to 6.5 kHz at ss, 3.89 and 12.6 to
14.3 kHz at ff. Far above the zero the loop sees Kf alone, so the slow path
moves the bandwidth by under 1% and the doublet shows only in the slow tail
of the step response and in the hand-over below.

Lock points
-----------

After the search the pump starts with ``vcoarse`` still at vmid, and the
loop locks where the band's fast curve meets N x Fref. This is the
hand-over point. The slow path then pulls ``vcoarse`` towards ``vctrl``,
and the loop moves ``vctrl`` the other way, until both rest at the settled
point (``vcoarse`` = ``vctrl`` for the lowpass, ``vctrl`` = vmid for an
integrating path). The two points have their own Kf, because the fast
curve bends, so bandwidth and peaking are computed at both, each with its
own Kf, Kc and Icp, and the rows take the worse. ``lock_point(params, n,
which)`` returns a point and ``at_point`` the parameters whose band line
passes through it with its own gains.

The model bench finds both points from the ring's tuning with ``vcoarse``
moved. Each target gets three points with ``vcoarse`` at vmid, from 10 mV
below to 10 mV above both lock points that the band's line predicts, and a
parabola through them. It meets N x Fref at the hand-over point. Each
band's run gets one more point at the predicted settled ``vctrl``, with
``vcoarse`` moved as well, and its frequency against the parabola gives Kc.
The settled point is where the parabola plus Kc (``vcoarse`` - vmid) meets
N x Fref. Kf there is read on the parabola, at a tail current some
Kc (``vcoarse`` - vmid) lower than in lock, which is 3% of the ring's
frequency at worst.

Lock points from the model bench at each corner (the runs of *Results per
corner*, model, Kf and Kc in MHz/V, Icp in uA at the settled point, used at
both):

======  ===  ====  =============================  =============================  ====  =====
Corner  N    Band  Hand-over vctrl, Kf            Settled vctrl = vcoarse, Kf    Kc    Icp
======  ===  ====  =============================  =============================  ====  =====
tt      6    4     0.3075 V, 896                  0.3384 V, 930                  2443  9.98
tt      7    3     0.2838 V, 985                  0.3326 V, 1128                 2972  11.41
tt      8    3     0.4005 V, 998                  0.3632 V, 1103                 2972  11.36
ss      6    2     0.4107 V, 537                  0.3549 V, 655                  1484  13.34
ss      7    1     0.3761 V, 728                  0.3453 V, 786                  1829  11.17
ss      8    0     0.3314 V, 901                  0.3322 V, 902                  2226  10.09
ff      6    7     0.2910 V, 873                  0.3448 V, 975                  2190  14.99
ff      7    7     0.4260 V, 816                  0.3843 V, 952                  2190  14.91
ff      8    6     0.3830 V, 1127                 0.3721 V, 1153                 2720  13.07
======  ===  ====  =============================  =============================  ====  =====

Kc/Kf lies between 2.25 and 2.70. Kf moves by up to 22% between the two
points (ss, N = 6), so the bandwidth at the settled point is up to 21%
higher than at the hand-over (ss, N = 6). The pump is measured at the
settled ``vctrl`` only, and its current moves by about 2% over 120 mV of
``vctrl``, so its share of the difference between the points is about 1%.

Equalizer
---------

The equalizer is a sampled loop with one update per divider cycle. Its
state is each DVVC's integrator level, its two holds, each averaging
circuit's share and each stage's veq, all in mV from vmid. In one update:

1. DVVC j adds K (period j - period k + offset j) to its level, with K in
   mV/ps and k the period it compares with;
2. phi1 copies the level onto both holds;
3. phi2 moves each share beta of the way to the mean of its two holds;
4. phi3 moves each veq alpha of the way to its share;

and the five output periods are base + S veq, where S is the 5 x 5
sensitivity in ps/mV (row: output period, column: veq). With K > 0, a
higher veq must shorten its periods (S < 0) for the loop to correct.
``equalizer_wiring()`` reads the wiring from ``spice/equalizer.sp``: DVVC
j compares period j with period j + 3 and feeds averaging circuits 2j and
2j + 1 (mod 5), matched by the names of the hold nodes, so a change of the
netlist reaches the model.

``equalizer_update(eq)`` gives the update as x' = A x + B u.
``equalizer_radius(eq)`` is the largest magnitude among its modes, the
slowest mode's contraction an update. One mode is left out: the rows of
the comparison sum to zero and so do its columns, so the sum of the levels
only integrates the DVVC offsets and stays at 1, and the common-mode loop
of the averaging circuits, outside this update, holds it.
``spread_updates(eq, base, offsets, n)`` gives the peak-to-peak of the
five periods before the first update and after each of n. The unit tests
hold these known answers:

* alpha = beta = 1, a diagonal S (0.1 ps/mV) and each DVVC comparing its
  period with the ring's mean and feeding its own stage: radius |1 - g|
  exactly, with g = 0.1 K;
* the netlist's wiring with an S that undoes it: radius 0.4 at g = 0.6, and
  the same with the two holds of every DVVC swapped;
* beta = 1: a complex pair at exactly sqrt(1 - alpha), 0.9 at alpha = 0.19,
  the architecture's bound; alpha = 1 and beta = 0.7: sqrt(0.3) = 0.548;
* alpha = 0.19 and beta = 0.5: no K gives a radius under 0.9;
* a deadbeat update settles the spread in one update, to the spread of the
  DVVC offsets, and half the gain halves the period error each update.

The model bench does not run this part yet. It needs, at its corner and
from functions that go through the run pool as its own decks do: alpha,
beta, K (``dvvc_gain_mv_per_ps``), S on the ring with the multiplier near
1 GHz, and for the spread prediction the five periods with every veq at
vmid and the five DVVC offsets under the spread bench's seed. Until those
benches land, the equalizer's common mode stays in the model as before: the
switch noise of the averaging circuits, kT/C of the 60 fF that each update
shares, reaches the ring through the 1.06 MHz pole of the common-mode
sense (1.5 MOhm and 100 fF) and K_eq, 0.1 ps of period per mV of common
veq, measured on the ring at band 3 and tt and typed in. The DVVCs compare
two periods of the same ring cycle, so a common change of the ring's
frequency gives them no input, and the equalizer carries no loop signal.

Cycle-by-cycle plant
--------------------

``Plant`` steps the loop one reference cycle at a time, which is what the
control logic's bench needs. The ring runs at f_mid + Kf (``vctrl`` -
vdd/2) + Kc (``vcoarse`` - vdd/2) of its band. With the pump running, its
current is constant between PFD events, so the filter voltages and the
ring's phase follow closed forms over sub-steps of 0.5 ns, the slow path
moves on each sub-step's mean ``vctrl``, and every fb edge is found by root
search. The PFD is the usual tri-state machine, and ``cp_en`` low holds it
cleared. The pump stops pushing ``vctrl`` at the ends of the window (0.2 V
to vdd - 0.2 V), where its sources leave saturation, so a loop whose band
cannot reach the target slips cycles. ``ramp_error(band)`` gives the steady
phase error with which the loop tracks the slow path's present drift.

===========  =========  ==========================================================
Signal       Direction  Meaning
===========  =========  ==========================================================
band         in         band[2:0], 0 to 7
n            in         divide ratio, 6, 7 or 8
preset       in         joins ``vctrl``, the filter's n1 and ``vcoarse`` to vmid
                        through the preset switches, pump off
cp_en        in         enables the PFD and pump
eq_en        in         no effect on the ring (the common-mode loop holds veq)
fb_edges     out        fb rising edges in this reference cycle
phase_error  out        fb edge minus ref edge (s), read from the divided phase at
                        the ref edge
===========  =========  ==========================================================

A testbench drives it once per reference edge, for example at ss::

   from clockgen import model

   params = model.load_parameters("tests/cases/model_params_ss.json")
   plant = model.Plant(params)
   cycle = plant.step(band=0, n=8, preset=False, cp_en=True, eq_en=True)
   # cycle.fb_edges is 0, 1 or 2, cycle.phase_error is in seconds

``Plant(params, railed="low")`` (or ``"high"``) holds ``vctrl`` at that
end of the window, which gives the railed loop that slips one cycle in
many.

Preset path
-----------

With preset high, C1 (through its 16-fin switch), C2 (4 fins) and the coarse
node (the hold's 4 + 4 fins) discharge into vmid, a 3 kOhm x rscale source
with 2 pF x cscale. The switches are far from linear: the NMOS ones have
vmid on their source near the top rail, and the n1 switch's 0.85 kOhm at
vmid becomes some 7.6 kOhm at 0.5 V (tt). The model bench's preset run
sweeps each node with vmid held at vdd/2 and tabulates the current into
vmid against the node's voltage. The plant takes the current between a
node at x and vmid at m as h(x) - h(m), as for a symmetric device, and
makes one linearised implicit step a sub-step, since vmid and ``vctrl``
settle within a few ns. The n1 switch's table is four times the ``vctrl``
switch's (16 fins against 4), which the sweep checks against n1's own
current within 1.5%.

``make preset-check CORNER=C`` (``python3 -m clockgen.modelbench
--preset-check --corner C``) runs the
transistor preset path (bias, filter and slow path) from each rail beside
the plant. Over 400 cycles at tt, ss and ff, on the netlists with the
80 pF C1 and the 3 kOhm vmid, ``vctrl``, n1, ``vcoarse`` and vmid agree
within 2.2 mV at cycle 4, 1.5 mV at cycle 24 and 0.8 mV from cycle 100 on.
At tt from 0.5 V, for example, vmid is pulled to 430 mV after 4 cycles,
and at cycle 200 the four nodes sit at 352.1, 352.4, 352.1 and 351.9 mV on
transistors against 352.2, 352.4, 352.2 and 352.0 mV in the plant. The control logic's document gives the
first count after the preset wait that this path sets.

Phase-step response
-------------------

``step_errors(params, step, cycles, start=...)`` starts the plant in lock,
at the settled point by default or at the hand-over, and moves the
reference ``step`` earlier, so the first PFD error equals the step. It
returns the error of every reference cycle after that.
``step_agreement(params, errors_after, step, offset=...)`` gives the
largest gap between the measured and the model errors, cycle by cycle, as
a percentage of the step, with the measured static offset taken off
first, since the model holds no offset. The loop bench calls both through
``step_params`` in the model bench, and their interface is unchanged. Its
behavioural settling run has no slow path and its front no coarse node, so
``step_params`` leaves Kc and the slow path's load out. For the same
parameters the model then gives the same errors as before the slow path
was added, to 0.0 ps over 64 cycles, so step_agreement (2.1 to 3.0% in the
recorded CI run) is not moved by this change. The loop bench was not rerun.

With the tt parameters at N = 8 (band 3), a 100 ps step from the settled
point crosses zero in cycle 14, undershoots to -10.3 ps and is back to
-5.1 ps in cycle 63. From the hand-over point the error crosses zero in
cycle 15 and keeps falling, to -41.7 ps in cycle 63, while the loop tracks
the ramp of ``vcoarse`` (``python3 -m clockgen.modelbench --handover
tests/cases/model_params_tt.json``, commit 3155a64).

We compared that with the whole transistor loop that started with
``vcoarse`` at vmid (``make loop-full`` at tt on commit a516d84, recorded in
the README). After the 100 ps step its error ran from +88.3 ps through zero
at cycle 8 to -58.6 ps at cycle 22, and then lay flat at -42.4 to -42.9 ps
over the last twenty cycles, where the behavioural settling run, which
has no slow path, gave -9.3 ps. Only those figures of that run are
recorded, so the comparison is made there:

==============================  ===================  =======================
Cycle                           Transistor run       Model, hand-over start
==============================  ===================  =======================
first after the step            +88.3 ps             +100.0 ps
8                               0 ps                 +33.9 ps
22                              -58.6 ps             -17.7 ps
44 to 63                        -42.4 to -42.9 ps    -34.1 to -41.7 ps
==============================  ===================  =======================

The slow path explains the level that the transistor run ended at: the
model's hand-over error reaches -41.7 ps, against -9.3 ps for the same loop
without the slow path, and the pump's static offset (-7.9 to -9.3 ps at
tt) would take it to some -50 ps. It does not explain the transient. The
transistor run crossed zero 7 cycles earlier and undershot 41 ps deeper at
cycle 22, a gap of 41% of the step against the specification's 20%, and
it was flat while the model still falls by 0.4 ps a cycle. That run
started three equalizer updates after the enable, on a ring whose
frequency was still moving by 0.1 to 0.2 MHz an update as the equalizer
settled (failure note "Loop: the ten cycles started in lock drift after the
equalizer fix"), which the model does not hold. The comparison therefore
stands as a partial one until the whole loop is run again from a settled
equalizer.

Random jitter
-------------

Every source is turned into a one-sided phase noise at the ring, high-passed
or low-passed by the loop, multiplied by 25 for the output at 5 f0, and
integrated from 10 kHz to 62.5 MHz. The jitter is the rms phase over
2 pi times the output frequency, at N = 8, at both lock points, and the
row takes the worse. These are estimates from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

Ring
   The ISF comes from one transient of the ring at the N = 8 settled point
   (``vctrl`` and ``vcoarse`` at their settled values), with 14 charge kicks
   of 10 fC into ``ph0``, each 1/14 of a cycle later in the ring's cycle
   than the one before and two ring cycles apart. A second run without
   kicks gives the reference edges, and the timing shift of a kick is read
   on the last edge before the next kick. The device noise comes from
   ``.noise`` at ten bias points of the cycle, with every phase held at its
   value from the same transient, as the current into ``ph0``. Each bias
   point is fitted to W + K/f. The ring's fractional frequency noise is then

   .. math::

      S_y(f) = 10 \left[ \overline{h^2 W} + \frac{\left(\overline{h \sqrt{K}}\right)^2}{f} \right]

   with the means taken over the cycle and ten phase nodes that share the
   ISF and noise of ``ph0`` shifted in time. The ring's free-running phase
   noise is (f0/f)^2 S_y, high-passed by 1/(1 + A). We treat the flicker
   noise at a node as one source whose strength follows the bias point.

Pump
   ``.noise`` of the current into ``vctrl``, held at the N = 8 settled
   point, with both switches on and with both idle. The difference is the
   pump's own noise. It reaches ``vctrl`` only during the reset overlap of
   the PFD (52 to 91 ps of 8 ns), so its white part is scaled by that duty
   and its flicker part by the duty squared.

Filter
   The same ``.noise`` with the switches idle. With ``vctrl`` held, it is
   the Norton current of R in series with C1 (4kT/R above 330 kHz), plus
   what the idle pump leaks. Both reach the ring through Z'(s) (Kf + Kc H)
   / (jf), over 1 + A.

Equalizer
   The kT/C noise of the common mode, through its pole and K_eq.

The ISF run used 20 kicks before. We cut it to 14 to pay for the tuning
points that the lock points need. A one-off run of the same decks with
20 kicks at tt (commit ac0aaec, at the tt run's settled point, not part
of any target) gave an ISF from -0.152 to 0.153 ps/fC and a ring share of
0.701 ps, against -0.326 to 0.148 ps/fC and 0.785 ps with 14. The total
moves from 2.713 to 2.736 ps, 0.8% and on the safe side.

The phase noise at tt by source (``python3 -m clockgen.modelbench --plot
tests/cases/model_params_tt.json doc/phase_noise.png``) is drawn from the
parameters that ``make model-params`` wrote for the netlists with the
6 kOhm filter:

.. image:: phase_noise.png

Cold start
----------

``cold_start(params, n)`` runs the plant through the sequencer's states,
with their cycle counts read from ``rtl/`` (``sequencer_timing()``), so a
change of the RTL reaches the model. From the release of reset it takes
the reset synchroniser's 2 cycles and the preset wait (256 cycles), both
with preset high from the filter at vmid. The band search then counts as
the logic does: it starts at band 4, keeps a band whose count reaches 64,
counts the neighbours of the binary search's result, and takes the first
band with the least distance from 64, each window 8 cycles of settling and
64 of counting. EQUALIZE holds preset for 64 more cycles. The pump then
starts at the hand-over point, and lock is flagged once the running count
of ref minus fb edges has taken at most two neighbouring values, and the
phase error stayed within 1 ns, over 128 reference cycles. The logic's own
register and synchroniser delays, a few cycles in all, are left out, and
the search fails as the logic does when the nearest count is more than 7
away.

Model bench
-----------

The model bench is a command bench (``signoff sim signoff/clockgen.toml
model --corner tt``, or ``python3 -m clockgen.modelbench --corner tt``
outside sign-off, with ``--jobs`` for the number of runs at once, 3 by
default). It runs these block decks at the corner, each in its own folder:

==============  ==============================================================  ===========
Run             What it simulates                                               CPU at tt
==============  ==============================================================  ===========
preset          DC sweeps of the preset switches and of vmid, and AC of the     2 s
                slow path (bias, filter, ``coarse_tune``)
tune_bB         ring of band B with its loads, three points with ``vcoarse``    53 and 79 s
                at vmid for each target in the band and one point with
                ``vcoarse`` moved, 2 ring cycles of settling (3 at the first
                point) and 4 measured at each
isf             the same ring at the N = 8 settled point, 14 kicks              57 s
isf_reference   the same run without kicks                                      57 s
pump            bias, pump, ``cp_amp``, filter and PFD at each settled point,   about 17 s
                ``vctrl`` held, PFD pulses of 2 ns up and down
ring_noise      ``.noise`` of the ring at ten bias points                       under 1 s
front_noise     ``.noise`` of pump and filter at the N = 8 settled point        under 1 s
==============  ==============================================================  ===========

The ring runs with the multiplier, the spine load and a divider input
(``div678_dummy``) on every phase. The equalizer is left out, with every
``veq`` at vdd/2, where the equalizer holds it while ``eq_en`` is low. At
band 3 and tt this ring runs 0.45% slower than the full oscillator core of
the loop bench at ``vctrl`` = vdd/2 (944.5 against 948.7 MHz). The tuning
runs use a 2 ps maximum step. Reading them after 2 settling cycles and over
4 measured ones, instead of 3 and 6, moved every frequency by 0.011% or
less, except the first point of a run at ss (0.07%, which is why the first
point keeps 3 cycles). Three measured cycles leave as few as two edges in a
window, which the bench refuses.

The band of each N is picked as the search would pick it from a fresh
start, from the measured mid-window frequencies. A band that was not
measured is a band step (21%) from the nearest measured one, and a target whose
band the measurements move gets its own run in that band. A target whose
three points miss N x Fref is planned again from the band's measured
points, which matters at a crossing whose band lines the defaults do not
hold (ss at 0.665 V and -40 C is twice as steep as ss at 125 C). Icp is measured
from the pump as it stands, so a change in the pump (a leg left open, say)
moves the bandwidth figures.

The bench prints ``jitter_ps``, ``bw_min_mhz``, ``bw_max_mhz``,
``peaking_db`` and ``coldstart_us``, each the worse of the two lock points
and the three N, and writes the parameters as JSON into its run folder.
``make model-params`` writes them for every corner into
``tests/cases/model_params_{tt,ss,ff}.json``, which the control logic's
bench reads for its plant.

With the pump's up leg of code group 2 left open
(``tests/cases/faults/cp_leg_open.patch`` on a copy, ``python3 -m
clockgen.modelbench --corner tt``, commit 32d0233), N = 6 in band 4 at code
7 gets 4.3 uA instead of 10.0 uA, and bw_min_mhz is 1.75, so the fault
fails bandwidth_low. Codes 8 (N = 7 and 8 at tt) do not use group 2.

Results per corner
------------------

The figures below come from the model bench at each corner, run one corner
after the other (``make model-params``, which runs ``python3 -m
clockgen.modelbench --corner C --write tests/cases/model_params_C.json``
for tt, ss and ff in turn), on the netlists with the 6 kOhm, 80 pF and
3 pF filter and the doubled pump. The limits are the specification's.

=====================================  =====================  =====================  =====================  ==============
Figure                                 tt                     ss                     ff                     Limit
=====================================  =====================  =====================  =====================  ==============
Band picked, N = 6, 7, 8               4, 4, 3                2, 1, 1                7, 6, 6
Bandwidth at the hand-over (MHz)       5.57, 4.01, 4.19       5.21, 4.81, 3.28       5.63, 4.86, 3.90       2.5 to 6
Bandwidth settled (MHz)                5.60, 4.74, 4.27       5.21, 4.83, 4.12       5.50, 4.90, 4.16       2.5 to 6
Peaking at the hand-over (dB)          0.81, 0.95, 0.93       0.84, 0.76, 0.84       1.07, 1.16, 1.32       under 2
Peaking settled (dB)                   0.80, 0.87, 0.92       0.84, 0.76, 0.75       1.08, 1.15, 1.27       under 2
Phase margin, worst (deg)              59.8                   55.8                   62.9
Jitter from the ring (ps)              0.66                   0.82                   0.56
Jitter from the pump (ps)              1.28                   1.42                   0.98
Jitter from the filter (ps)            2.13                   2.08                   1.66
Jitter from the equalizer (ps)         0.10                   0.11                   0.09
Jitter, total at 5 GHz (ps)            2.57                   2.65                   2.01                   5
Cold start, N = 6, 7, 8 (us)           6.54, 6.06, 6.03       5.96, 6.68, 7.07       5.71, 6.44, 5.54       8 (stretch)
Block runs, CPU (s)                    332                    348                    384
=====================================  =====================  =====================  =====================  ==============

The jitter rows are the settled point's, the larger of the two at every
corner. The rows read bw_min_mhz 4.01, 3.28 and 3.90 MHz, bw_max_mhz 5.60,
5.21 and 5.63 MHz, peaking_db 0.95, 0.84 and 1.32 dB, jitter_ps 2.57, 2.65
and 2.01 ps and coldstart_us 6.54, 7.07 and 6.44 us at tt, ss and ff.

The reset synchroniser and the preset wait take 2.06 us of every cold
start, EQUALIZE 0.51 us and the search's 8 settling cycles a window some
0.26 us.

Limitations
-----------

* Kf at the settled point is read on the curve with ``vcoarse`` at vmid,
  and Icp at the settled point serves the hand-over as well.
* The equalizer's update is in the model and its tests, but the model bench
  does not measure alpha, beta, K and S yet, so no spread prediction runs
  at a corner. Its noise enters through the common-mode pole and a K_eq
  typed from one measurement at band 3 and tt, and its switch noise is
  kT/C, not simulated.
* The ring's noise is read at ``ph0`` and counted ten times, and its
  flicker noise is taken as one source per node. The pump's noise is taken
  at the N = 8 settled point for every N, and the reference and the divider
  add no noise.
* The tuning runs leave the equalizer out and replace the divider by its
  input copy on ``ph0``.
* The plant's preset path takes the switches as symmetric devices, and
  the model holds no static phase offset.
