Band hold and the slow tuning path
==================================

The band search runs once, at whatever supply and temperature the die has
when it starts, and the loop must then hold lock while the supply moves by
5% and the die between -40 C and 125 C. No band is ever stepped while the
loop is locked. The search can therefore run at 0.735 V and -40 C and the
loop must still hold that band at 0.665 V and 125 C, where the same band
runs some 16% slower at the same bias. With vctrl as the only tuning input
a band reaches about 10% either way, which is not enough (the design-failure
notes on band hold). The ring therefore has a second, slow tuning path. It
leaves the loop's fast path as it is and moves each band's DC range far
enough that a band chosen at any supply and temperature of the range holds
at every other.

Design
------

Each ring stage has one shared tail with three nmos pairs in parallel, all
two gates in series:

==================  =====================  ====================================
Pair                Gate                   Role
==================  =====================  ====================================
``Nctrl``           ``vctrl``              fast path, 220 fins
``Neq``             ``veq[n]`` (filtered)  equalizer, 72 fins
``Ncoarse``         ``vcoarse``            slow path, 300 fins
==================  =====================  ====================================

At ``vcoarse`` = vmid the band centres that the search counts are those
of the ring bench. The coarse gain Kc is 1.2 to 1.5 times the fast gain Kf
over the corners (model bench).

``vcoarse`` comes from ``coarse_tune`` (``spice/coarse_tune.sp``), which
sits in ``clockgen_osc`` as ``xcoarse``.

===========  =========  ==============================================
Port         Direction  Function
===========  =========  ==============================================
``vctrl``    in         loop filter voltage
``vmid``     in         vdd/2 from the bias block
``preset``   in         high while the loop is open and the band searched
``vcoarse``  out        coarse tail control of the five ring stages
===========  =========  ==============================================

The cell is an integrator. A transconductor compares ``vctrl`` with vmid
and charges ``Ccoarse`` (16 pF x cscale) with its current. Once the
loop runs, ``vcoarse`` keeps moving until ``vctrl`` is back near vmid, so
the slow path takes up every drift of the ring and the fast path keeps its
whole window for the loop. The transconductor is an nmos pair with a
pmos mirror load, in weak inversion on a 16 MOhm tail at some 7 nA a side,
and every device is two gates in series for output resistance. Its output swings to within 12 mV
of the supply, and to 0.05 V (at -40 C) to 0.17 V (at 125 C) of ground.
At the top of the window the ring is then limited by its pull-ups and
pull-downs rather than by the tail, and the top of a band at 0.665 V and
125 C lies about 6% above what the former low-pass reached with
``vcoarse`` at ``vctrl``.

While ``preset`` is high, an 8-fin nmos holds ``vcoarse`` at vmid. The
sequencer keeps ``preset`` high through the preset wait, the search and
EQUALIZE, so every band count sees the coarse pair at its centre, whatever
the equalizer enable does. The hold is a single nmos because ``vcoarse``
reaches the supply in lock, where a pmos beside it would sit at zero gate
drive and leak into vmid at 125 C. With vmid behind the 5 kOhm it then had (3 kOhm now), one-off
transients of the cell (commit 59e577d) brought ``vcoarse`` within 1 mV of
vmid 0.59 to 1.05 us after preset rose, from 0 V, from 0.15 V and from
10 mV below the supply, at tt (0.70 V, 25 C) and at ss (0.665 V, 125 C and
0.735 V, -40 C). The long preset wait of 192 reference
cycles (1.54 us) covers that. The short wait of a first start (16 cycles)
does not, so a first start from power-up must also take the long wait.

Slow path and the loop
----------------------

Near the lock point the cell is linear:

    vcoarse - v0 = gm / (s Ccoarse + gout) x (vctrl - vmid - rest)

and the ring's gain from ``vctrl`` becomes

    Kv(s) = Kf + Kc gm / (s Ccoarse + gout)

This is a pole-zero doublet. Its pole lies at gout / (2 pi Ccoarse), a
few hundred hertz, and its zero at about (Kc/Kf) times the integrator's
unity gain gm / (2 pi Ccoarse), some 4 to 12 kHz. Far above the zero the
loop sees Kf alone, so its crossover and bandwidth stay where they were.
Between the pole and the zero the loop is of type 3. In lock ``vctrl`` rests
at vmid + rest, where rest holds the transconductor's own offset and the
coarse gates' leakage, plus (vcoarse - v0) gout / gm as ``vcoarse`` moves
away from the level v0 where rest was taken. The model takes the path in
this form, with the figures below.

``python3 -m clockgen.bandhold gains --corner CORNER`` (``make
band-hold-gains``) finds the band of the 5 GHz target at the corner's own
supply and temperature, the level of ``vcoarse`` that holds 1000 MHz with
``vctrl`` at vmid, and Kf and Kc there from 10 mV steps. It measures gm,
gout and rest by two DC sweeps of the cell with the ring stopped (gate
leakage included), and feeds them to a linear model of the loop with pump
code 5, the corner's filter and half a reference period of PFD delay. Each
figure is from transistors except the loop columns, which come from that
linear model. Runs on commit 29e2235, one ngspice process at a time, 25 to
38 s of CPU a corner.

======  ====  =======  ======  ======  =====  =====  =====  =====  ======  =====  =====
Corner  Band  vcoarse  Kf      Kc      Kc/Kf  gm     gout   DC     Unity   Pole   Zero
              at lock  MHz/V   MHz/V          uS     nS     gain   kHz     Hz     kHz
======  ====  =======  ======  ======  =====  =====  =====  =====  ======  =====  =====
tt      3     0.3708   992     2454    2.47   0.262  9.60   27.3   2.61    95     6.55
ss      0     0.3317   952     2335    2.45   0.187  23.0   8.1    1.55    191    4.00
ff      6     0.3743   1115    2749    2.47   0.380  9.98   38.0   4.72    124    11.77
======  ====  =======  ======  ======  =====  =====  =====  =====  ======  =====  =====

======  ========  =========  ==============  =====  ===============
Corner  rest      Crossover  Phase margin    Tail   Release
        mV        MHz        without, with   fs     mV, ps
======  ========  =========  ==============  =====  ===============
tt      -3.9      3.00       61.26, 61.14    3.6    91.6, 83.5
ss      -17.3     2.65       58.62, 58.54    3.5    95.5, 78.3
ff      -3.4      3.63       62.45, 62.26    6.4    81.5, 81.3
======  ========  =========  ==============  =====  ===============

The doublet costs 0.08 to 0.19 degrees of phase margin and leaves the
crossover where it was, so the slow path needs no change to the pump code
or the filter. The fast path's Kf at this lock point lies within 1% of the
Kf that the former low-pass gave at its own lock point (981, 947 and 1117
MHz/V at tt, ss and ff).

The tail is the largest difference, after 2 us, between the phase error
after a 100 ps reference step with and without the slow path. The release
is the hand-over after the search. The loop first locks on the fast path
with ``vcoarse`` at vmid, offset from vmid by up to 96 mV for a target
midway between two bands, and the slow path then brings ``vctrl`` back over
some tens of microseconds. The loop tracks that ramp with a phase error of
78 to 84 ps at most, far inside the lock detector's 1 ns window. The model
takes the transconductor as linear. Its current saturates at about 10 nA,
so the real hand-over is slower and its error smaller.

Leakage and noise
-----------------

``vcoarse`` is a high-impedance node. The ten coarse gates draw 0.37 nA from
it at vmid and 4.5 nA at 10 mV below the supply, at 125 C and every process
corner (one-off operating points of the stopped ring, band 3, on commit
29e2235), and 0.12 and 1.9 nA at -40 C. At lock this moves rest by about
2 mV. At the top of the window the transconductor still sources 12 nA or
more against those 4.5 nA, which is why the ceiling stays within 12 mV of
the supply. The hold nmos is off with its gate 0.33 V or more below both
its source and its drain. The bench and the gains runs take the leakage
from the stopped ring, whose gate bias differs a little from a running one.

The slow path adds its own noise at ``vcoarse``. From ``.noise`` in the
gains runs, with ``vctrl`` at vmid + rest:

======  =================  ==================  ===================  ==================
Corner  at 1 kHz, nV/rtHz  at 10 kHz, nV/rtHz  at 100 kHz, nV/rtHz  referred to vctrl
======  =================  ==================  ===================  ==================
tt      1091               94.3                9.26                 361 (100 kHz)
ss      940                81.5                8.01                 530 (100 kHz)
ff      1439               127.8               12.61                269 (100 kHz)
======  =================  ==================  ===================  ==================

For comparison, the former 4 MOhm low-pass gave about 62 nV/rtHz at 10 kHz
and 6.4 nV/rtHz at 100 kHz at tt (hand calculation from 4kTR). Through Kc
the 94 nV/rtHz at 10 kHz is some 230 Hz/rtHz of ring frequency, far inside
the loop bandwidth, where the loop removes it. The jitter model must still
take it as a source on the slow path.

Band-hold bench
---------------

``clockgen/bandhold.py`` is a command bench (``band_hold``). It takes the
models, rscale, cscale and cwire of the corner from ``$SIGNOFF_HEADER`` and
sets the supply and temperature itself, with literal supply sources and
``option temp`` before each run. There are three conditions:

=========  ======  ===========
Condition  Supply  Temperature
=========  ======  ===========
A          0.700   25 C
B          0.665   125 C
C          0.735   -40 C
=========  ======  ===========

1. At each condition it counts band centres with ``vctrl`` and ``vcoarse``
   at vmid, as the search does. It starts with band 3 at A, takes its first
   guesses at B and C from the centres at A, and goes on until the bands
   on both sides of each target (750, 875 and 1000 MHz) are counted.
2. For each condition and N, the search picks the band whose count of fb
   edges over 64 reference cycles (64 x centre / target) lies nearest to
   64. The logic counts whole edges, and a count can come out one higher
   or lower depending on where its window starts, so a band whose least
   whole error can reach the nearest band's largest one can also win. The
   bench holds every such band.
3. Each picked band is held at the two other conditions. At each, the loop
   moves towards the end of the window on the target's side of the band's
   centre there. The bench runs that end with ``vctrl`` at 0.2 V or at
   vdd - 0.2 V and ``vcoarse`` at its DC level, taken from an operating
   point of the cell with the ring stopped.
4. The room is the distance from the target to that end, as a share of the
   target. ``margin_pct`` is the least room of all, and the bench prints
   the band, N, search and hold conditions of that case.

Each run holds the ring with its real loads (five edge detectors and a copy
of the divider's input on every phase), every ``veq`` tied to vmid, and
``vcoarse`` driven at its level. With the equalizer on, its common-mode
loop holds the mean of ``veq`` at vmid, and with the equalizer off in CTRL
its reset holds every ``veq`` there, so the figures cover both. Each run
starts from a kick and times the second cycle, at a 3 ps largest step. The
first cycle runs some 7% slow and the second is within 0.15% of the
settled period (0.05% at the top of the window), always on the slow side,
so a top end reads a little low. A run that stops on too small a time step
is repeated with half the step.

The other end at each hold lies beyond the band's centre, and
``--every-end`` runs it too. ``--fine`` halves the step and times the third
and fourth cycles. At tt (commit 29e2235, 499 s of CPU) both together gave a margin of
9.756% against 9.682% by default, with every other end at least 23.3% from
its target.

Results
-------

``python3 -m clockgen.bandhold --corner CORNER`` on the netlists of commit
259df71, the three corners side by side beside two model bench runs,
schematic. The CI run of 259df71 gave the same margins. Every row was met.
The margin at every corner comes from a search at C held at B, at the top
of the window.

======  ===================  ===================  ===================  ====  ==========  =====  ======
Corner  Bands at A, N 6 7 8  Bands at B, N 6 7 8  Bands at C, N 6 7 8  Band  margin_pct  CPU s  Wall s
======  ===================  ===================  ===================  ====  ==========  =====  ======
tt      4, 4, 3              4, 3, 3              5, 4, 3              4     3.36        98     83
ss      2, 1, 1              2, 1, 1              3, 2, 1              3     11.46       140    101
ff      7, 6, 5              7, 6, 5              7, 7, 6              7     2.05        85     79
======  ===================  ===================  ===================  ====  ==========  =====  ======

The least room at tt is N = 8 in band 4, which a search at C can pick
besides band 3, and at ff N = 7 in band 7. The wider vctrl pair and the
21% band step moved the margins from 9.68, 4.51 and 2.57% on the former
ring (commit 2ca5b1d).

The same bench with the former low-pass in place of the cell (an export of
commit 29e2235 with ``coarse_tune.sp`` of commit 0eb2034, 79 to 113 s of
CPU a corner) gave 3.24% at tt,
-2.08% at ss and -3.17% at ff, each from a search at C held at B
(failure note "Ring: a band searched cold does not hold hot").

The former bench counted centres at A only, measured the worst target
midway to a neighbour's centre, and took 117 to 153 s of CPU a corner with
two runs side by side. This one takes 77 to 126 s.

Nodes for other benches
-----------------------

The coarse node is ``vcoarse`` inside ``clockgen_osc``, that is
``xosc.vcoarse`` (``xcg.xosc.vcoarse`` in the loop bench's whole deck). With
``preset`` high the cell holds it at vmid, so a tuning run that starts from
an operating point needs no clamp. A run that starts with ``uic`` must set
it at vmid with ``.ic``, because from 0 V the hold takes 0.6 to 0.8 us.
Once ``preset`` is low, the node moves at gm / Ccoarse times the offset of
``vctrl`` from its rest, 0.3 mV per us for 20 mV at tt, so within any
transient of the loop it stays at its start value. In the product's lock
``vctrl`` sits at vmid + rest and ``vcoarse`` at the level that the gains
runs give, not at ``vctrl``. The ring subcircuit has ``vcoarse`` as a port
after ``vctrl``, and a bench that instantiates the ring alone ties it to
vmid.

Open points
-----------

* The margins hold for the targets of N = 6, 7 and 8. A target midway
  between two band centres at C would leave -0.45% at ff (band 7 at B
  reaches 897.5 MHz against 901.6 MHz), +1.3% at tt and +3.8% at ss, so the
  design has little to spare beyond its three targets. The tops at B are
  limited by the stage, not by the slow path. Holding ``vcoarse`` a few
  tens of mV below vmid during the search would move every search to a
  slower point of its band and add room at the top, at the cost of room
  at the bottom, where every corner has over 33% to spare. It is not built,
  because every bench that counts bands at vmid would have to follow.
* The transconductor's offset under mismatch was not run. With 10 mV on
  each of its eight devices, its rest is expected to spread by some tens of
  mV, which moves where ``vctrl`` rests in its window but not the rooms.
* The coarse pair's current noise, which replaced the fixed tail's, and the
  slow path's noise above must enter the jitter model from ``.noise``.
