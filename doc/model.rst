Phase-domain model
==================

The model describes the loop in terms of phase. The PFD and pump turn the
phase error into charge on the filter, the filter turns it into
``vctrl``, the ring integrates its frequency into phase, and the divider
brings the phase back to the PFD once every reference cycle. Every
parameter comes from block runs at the same corner, made by the model bench
(``clockgen/modelbench.py``), and the model itself is ``clockgen/model.py``.
It gives the loop bandwidth and peaking, the random jitter by source, the
response to a phase step and the cold-start time with the control logic's
search in the loop. All of these are model figures, not schematic ones.

Loop equations
--------------

With the pump current Icp, the filter's R, C1 and C2, the chosen band's
Kv (Hz/V), the divide ratio N and the reference period Tref, the open loop
is

.. math::

   A(s) = \frac{I_{cp}}{2\pi} \cdot Z(s) \cdot \frac{2\pi K_v}{s} \cdot
          \frac{1}{N} \cdot e^{-s T_{ref}/2}

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\left(1 + s R \frac{C_1 C_2}{C_1 + C_2}\right)}

The delay of half a reference period stands for the PFD, which samples the
phase once a cycle. The closed loop from reference phase to output phase,
divided by N, is A/(1 + A). The bandwidth is the frequency at which it falls
3 dB below its low-frequency value, and the peaking is its largest gain in
dB. Both are read on a grid of 4000 points from 1 kHz to Fref/2. With C2
and the delay taken out, the model gives the textbook type-II loop
exactly, and the unit tests check it against the closed forms.

Each N is judged in the band that the control logic picks for it, with the
Kv measured around its own lock point and the pump current at that
``vctrl``.

Equalizer path
--------------

The equalizer enters as a second path into the ring's delay. The common
mode of ``veq[4:0]`` moves the ring's frequency by K_eq (Hz/V), and that
common mode follows its sources through the pole of the common-mode sense
(1.5 MOhm and 100 fF, 1.06 MHz). The DVVCs compare two output periods of
the same ring cycle, so a change of the ring's frequency that is common to
all stages gives them no input. The path therefore carries no loop signal
and does not change the bandwidth or the step response. It carries the
switch noise of the averaging circuits, kT/C of the 60 fF that each update
shares, sampled once per reference cycle and averaged over the five stages.
K_eq is 0.1 ps of period per mV of common ``veq``, measured on the ring at
band 3 and tt (*Blocks and ports*, Ring phases), and is not measured again
at each corner.

Cycle-by-cycle plant
--------------------

``Plant`` steps the loop one reference cycle at a time, which is what the
control logic's bench needs. Inside a cycle the pump current is constant
between PFD events, so the filter voltages and the ring's phase follow
closed forms over sub-steps of 0.5 ns, and every fb edge is found by root
search. The PFD is the usual tri-state machine, and ``cp_en`` low holds it
cleared. The pump stops pushing ``vctrl`` at the ends of the window (0.2 V
to vdd - 0.2 V), where its sources leave saturation, so a loop whose band
cannot reach the target slips cycles.

===========  =========  ==========================================================
Signal       Direction  Meaning
===========  =========  ==========================================================
band         in         band[2:0], 0 to 7
n            in         divide ratio, 6, 7 or 8
preset       in         holds ``vctrl`` and the filter node at vdd/2, pump off
cp_en        in         enables the PFD and pump
eq_en        in         moves the ring by the equalizer's shift (zero by default)
fb_edges     out        fb rising edges in this reference cycle
phase_error  out        fb edge minus ref edge (s), read from the divided phase at the ref edge
===========  =========  ==========================================================

A testbench drives it once per reference edge, for example at ss::

   from clockgen import model

   params = model.load_parameters("tests/cases/model_params_ss.json")
   plant = model.Plant(params)
   cycle = plant.step(band=0, n=8, preset=False, cp_en=True, eq_en=True)
   # cycle.fb_edges is 0, 1 or 2, cycle.phase_error is in seconds

``Plant(params, railed="low")`` (or ``"high"``) holds ``vctrl`` at that
end of the window, which gives the railed loop that slips one cycle in
many. At tt with typed defaults, a railed top end in band 3 at N = 8 runs
432 fb edges in 400 reference cycles.

Phase-step response
-------------------

``step_errors(params, step, cycles)`` starts the plant in lock and moves
the reference ``step`` earlier, so the first PFD error equals the step.
It returns the error of every reference cycle after that. The plant
includes the pump's pulse-by-pulse action, so it is the model that the
transistor settling run is compared with. ``step_agreement(params,
errors_after, step, offset=...)`` gives the largest gap between the
measured and the model errors, cycle by cycle, as a percentage of the
step. The measured static offset before the step is taken off first,
since the model holds no offset. ``step_params`` in the model bench builds
the parameters for a settling run from its own tuning curve and a pump run
at its lock point.

With the tt parameters at N = 8 (band 3, Kv 966 MHz/V, Icp 13.79 uA), a
100 ps step crosses zero in cycle 13, undershoots to -10.0 ps in cycle 22
and is back to -4.6 ps in cycle 63. The slow tail is the filter zero at
330 kHz. The loop bench does not print ``step_agree_pct`` yet. Read against
the recorded settling run at tt (a static offset of -7.9 ps, an undershoot
to -16 ps and -9.9 ps after 64 cycles), the undershoot and the end differ
from the model by 1.9 ps and 2.6 ps once the offset is taken off, which is
2% to 3% of the step. That reading covers only those two points, not every
cycle.

Random jitter
-------------

Every source is turned into a one-sided phase noise at the ring, high-passed
or low-passed by the loop, multiplied by 25 for the output at 5 f0, and
integrated from 10 kHz to 62.5 MHz. The jitter is the rms phase over
2 pi times the output frequency, at N = 8. These are estimates from simulated
sensitivities and device noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

Ring
   The ISF comes from one transient of the ring at the N = 8 lock point,
   with 20 charge kicks of 10 fC into ``ph0``, each 1/20 of a cycle later
   in the ring's cycle than the one before and two ring cycles apart. A
   second run without kicks gives the reference edges, and the timing shift
   of a kick is read on the last edge before the next kick. The device
   noise comes from ``.noise`` at ten bias points of the cycle, with every
   phase held at its value from the same transient, as the current into
   ``ph0``. Each bias point is fitted to W + K/f. The ring's fractional
   frequency noise is then

   .. math::

      S_y(f) = 10 \left[ \overline{h^2 W} + \frac{\left(\overline{h \sqrt{K}}\right)^2}{f} \right]

   with the means taken over the cycle and ten phase nodes that share the
   ISF and noise of ``ph0`` shifted in time. The ring's free-running phase
   noise is (f0/f)^2 S_y, high-passed by 1/(1 + A). We treat the flicker
   noise at a node as one source whose strength follows the bias point.

Pump
   ``.noise`` of the current into ``vctrl``, held at the N = 8 lock point,
   with both switches on and with both idle. The difference is the pump's
   own noise. It reaches ``vctrl`` only during the reset overlap of the PFD
   (about 64 ps of 8 ns), so its white part is scaled by that duty and
   its flicker part by the duty squared.

Filter
   The same ``.noise`` with the switches idle. With ``vctrl`` held, it is
   the Norton current of R in series with C1 (4kT/R above 330 kHz), plus
   what the idle pump leaks. Both reach the ring through Z(s) Kv/(jf), over
   1 + A.

Equalizer
   The kT/C noise above, through its pole and K_eq.

The phase noise at tt by source (``python3 -m clockgen.modelbench --plot
tests/cases/model_params_tt.json doc/phase_noise.png``, from the
parameters of ``make model-params``):

.. image:: phase_noise.png

Cold start
----------

The cold-start time uses the plant with the control logic's counts. The
search holds preset, counts fb edges over 64 reference cycles, steps a
binary search on band[2:0] three times, and counts the neighbours of its
result. It picks the band whose count is nearest 64, the faster band on a
tie. Then the pump and the equalizer are enabled together, and lock is
declared when the running count of ref minus fb edges has moved by at most
1, and the phase error stayed within 1 ns, over 128 reference cycles, and
no earlier than the equalizer's 64 updates.

Model bench
-----------

The model bench is a command bench (``signoff sim signoff/clockgen.toml
model --corner tt``, or ``python3 -m clockgen.modelbench --corner tt``
outside sign-off). It runs these block decks at the corner, at most three
side by side, each in its own folder:

==============  ==============================================================  ===========
Run             What it simulates                                               CPU at tt
==============  ==============================================================  ===========
tune_bB         ring of band B with its loads, two ``vctrl`` points 30 mV       28 to 64 s
                either side of each estimated lock point, 2 ring cycles of
                settling (3 at the first point) and 4 measured at each
                point, started by one phase pair held through the
                operating point
isf             the same ring at the N = 8 lock point, 20 kicks                 75 to 115 s
isf_reference   the same run without kicks                                      75 to 115 s
pump            bias, pump, ``cp_amp``, filter and PFD at each lock point,      about 17 s
                ``vctrl`` held, PFD pulses of 2 ns up and down
ring_noise      ``.noise`` of the ring at ten bias points                       under 1 s
front_noise     ``.noise`` of pump and filter at the N = 8 lock point           under 1 s
==============  ==============================================================  ===========

The ring runs with the multiplier, the spine load and a divider input
(``div678_dummy``) on every phase. The equalizer is left out, with every
``veq`` at vdd/2, where the equalizer holds it while ``eq_en`` is low. At
band 3 and tt this ring runs 0.45% slower than the full oscillator core of
the loop bench at ``vctrl`` = vdd/2 (944.5 against 948.7 MHz). The
tuning runs use a 2 ps maximum step. A 5 ps step moved the two frequencies
at band 3, tt by under 0.01% (922.77 and 987.70 MHz against 922.86 and
987.77 MHz), and a 10 ps step stopped with a time step too small.

Two shorter settings were checked against longer ones before they were
adopted. Reading the tuning runs of tt, ss and ff after 2 settling cycles
and over 4 measured ones, instead of 3 and 6, moved every frequency by
0.011% or less, except the first point of a run at ss (0.07%, which is why
the first point keeps 3 cycles). Kicks two ring cycles apart instead of
three gave a ring share of 0.595 ps against 0.604 ps and a total of
2.370 ps against 2.373 ps at tt. The ring's flicker coefficient moved from
1.7e-13 to 4.4e-14 between the two, because it rests on the mean of the
ISF, which nearly cancels, but it stays far below the white part inside
the jitter band.

The band of each N is picked as the search would pick it, from the
measured mid-window frequencies. A band that was not measured is stepped
19% from the nearest measured one, and the bench measures it too if the
search lands on it. Icp is measured from the pump as it stands, so a
change in the pump (a leg left open, say) moves the bandwidth figures.

The bench prints ``jitter_ps``, ``bw_min_mhz``, ``bw_max_mhz``,
``peaking_db`` and ``coldstart_us``, and writes the parameters as JSON
into its run folder. ``make model-params`` writes them for every corner
into ``tests/cases/model_params_{tt,ss,ff}.json``, which the control
logic's bench reads for its plant.

Parameters per corner
---------------------

Every figure below comes from the model bench at its corner (``make
model-params``, which runs ``python3 -m clockgen.modelbench --corner C``
for tt, ss and ff), and the same values are in
``tests/cases/model_params_{tt,ss,ff}.json``. Kv, the lock point and Icp
are given for N = 6, 7 and 8 in that order.

=====================================  =======================  =======================  =======================
Parameter                              tt                       ss                       ff
=====================================  =======================  =======================  =======================
Band picked by the search              4, 3, 3                  2, 1, 0                  7, 7, 6
Kv at the lock point (MHz/V)           784.7, 821.1, 966.0      524.8, 692.1, 931.5      826.5, 686.9, 1034.2
vctrl at lock (V)                      0.309, 0.284, 0.404      0.427, 0.389, 0.343      0.304, 0.442, 0.397
Icp at code 5 (uA)                     14.22, 14.32, 13.79      11.04, 11.19, 11.34      18.97, 17.95, 18.30
PFD reset overlap (ps)                 63.7                     90.4                     50.7
R (kOhm)                               12                       14.4                     9.6
C1, C2 (pF)                            40, 1.5                  48, 1.8                  32, 1.2
ISF at ph0 (ps/fC)                     -0.148 to 0.135          -0.271 to 0.200          -0.100 to 0.101
Ring white term (s)                    1.83e-17                 3.42e-17                 1.18e-17
Ring flicker term                      4.7e-14                  1.6e-13                  1.6e-13
=====================================  =======================  =======================  =======================

Icp is the mean of the up and down currents, which agree within 0.3% at
every lock point. The ISF is larger at ss because N = 8 runs there in
band 0, which has no band load on its nodes.

Results per corner
------------------

Model figures from the same runs. The limits are the specification's.

=====================================  =====================  =====================  =====================  ==============
Figure                                 tt                     ss                     ff                     Limit
=====================================  =====================  =====================  =====================  ==============
Bandwidth, N = 6, 7, 8 (MHz)           5.53, 4.96, 4.91       3.33, 3.84, 4.59       6.29, 4.01, 5.60       2.5 to 6
Peaking, N = 6, 7, 8 (dB)              0.80, 0.84, 0.84       0.82, 0.76, 0.74       0.99, 1.28, 1.05       under 2
Jitter from the ring (ps)              0.59                   0.87                   0.43
Jitter from the pump (ps)              1.65                   2.23                   1.38
Jitter from the filter (ps)            1.59                   1.98                   1.27
Jitter from the equalizer (ps)         0.09                   0.10                   0.07
Jitter, total at 5 GHz (ps)            2.37                   3.11                   1.92                   5
Cold start, N = 6, 7, 8 (us)           3.53, 3.20, 3.42       3.57, 3.82, 2.65       3.49, 3.46, 3.18       8 (stretch)
Block runs, CPU (s)                    344                    272                    320
Bench, wall (s)                        224                    163                    207
=====================================  =====================  =====================  =====================  ==============

At ff, N = 6 runs in band 7, where the pump gives 19.0 uA and Kv is 827
MHz/V, and the bandwidth of 6.29 MHz is over the specification's 6 MHz.
The pump and the filter set most of the jitter. Their shares come from
the in-band noise of 12 kOhm and of the pump's sources during the 64 ps
overlap, while the ring's share is small because its flicker noise barely
reaches the mean of the ISF. The CPU and wall times were taken with
seven to ten other ngspice runs on the machine's eight cores.

Threshold offsets move Icp a long way, from 0.41 to 1.58 times nominal over
ten seeds at tt (*Charge pump, bias and loop filter*, Limitations). With the tt parameters and Icp
scaled by those two factors, the model gives 1.87 to 2.09 MHz and 7.75 to
8.52 MHz over N = 6, 7, 8, both outside the specification.

Limitations
-----------

* K_eq and the equalizer's pole are typed from the ring-stage measurement
  at band 3, tt, and the equalizer's switch noise is kT/C, not simulated.
* The ring's noise is read at ``ph0`` and counted ten times, and its
  flicker noise is taken as one source per node.
* The pump's noise is taken at the N = 8 lock point for every N, and the
  reference and the divider add no noise.
* The tuning runs leave the equalizer out and replace the divider by its
  input copy on ``ph0``.
