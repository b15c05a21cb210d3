Band hold and the slow tuning path
==================================

The band search runs once, at whatever supply and temperature the die has
at start-up, and the loop must then hold lock while the supply moves by 5%
and the die between -40 C and 125 C. With vctrl as the only tuning input,
the ends of a band moved by about 10% between 0.70 V, 25 C and the far
conditions, more than the room a band had left (the design-failure note on
band hold). We therefore gave the ring a second, slow tuning path. It
leaves the loop's fast path as it was and moves each band's DC tuning range
far enough that a band chosen at start-up holds at every condition.

Design
------

Each ring stage has one shared tail with three nmos pairs in parallel, all
two gates in series:

==================  =====================  ====================================
Pair                Gate                   Role
==================  =====================  ====================================
``Nctrl``           ``vctrl``              fast path, 120 fins
``Neq``             ``veq[n]`` (filtered)  equalizer, 72 fins
``Ncoarse``         ``vcoarse``            slow path, 300 fins
==================  =====================  ====================================

``Ncoarse`` replaces the former fixed tail device (``Nfixed``, gate on
vdd). At ``vcoarse`` = vmid it carries about the same current, so the band
centres at 0.70 V and 25 C stay within about 1% of where they were. In
one-off runs of the ring at tt, a saturated coarse pair in place of the
fixed device, which ran in triode, raised the vctrl pair's gain by 15 to
20%, so we trimmed the pair from 135 to 120 fins to bring Kv at lock back
to its former value (see Kv at lock below).

``vcoarse`` comes from ``coarse_tune`` (``spice/coarse_tune.sp``), which
sits in ``clockgen_osc`` as ``xcoarse``. It is a low-pass from ``vctrl``
with a hold switch to vmid.

===========  =========  ==============================================
Port         Direction  Function
===========  =========  ==============================================
``vctrl``    in         loop filter voltage
``vmid``     in         vdd/2 from the bias block
``eq_en``    in         high once the band search is over
``vcoarse``  out        coarse tail control of the five ring stages
===========  =========  ==============================================

``Rcoarse`` is 4 MOhm x rscale and ``Ccoarse`` 16 pF x cscale, a time
constant of 64 us at tt (92 us at ss, 41 us at ff) and a corner near
2.5 kHz, more than two decades below the filter zero near 330 kHz. While
``eq_en`` is low, a transmission gate (4 lvt fins each side) holds
``vcoarse`` at vmid. The sequencer keeps ``eq_en`` low during the search
and raises it as it releases preset, so every band count sees the coarse
pair at its centre and the slow path only acts once the loop runs. In a
one-off transient of the cell from 0 V, with vmid behind its 5 kOhm, the
node came within 1 mV of vmid in 0.46 to 0.84 us over the three corners,
sooner than the filter's ``n1`` after a cold start.

``Ccoarse`` carries no DC current, so in lock ``vcoarse`` settles at
``vctrl``, less a small drop from gate leakage (below). The DC tuning curve
of a band is then that of both pairs together, about 3.5 times as steep as
the fast path alone. For example, a drift that the fast path alone would
follow with 85 mV of ``vctrl`` now leaves ``vctrl`` only about 24 mV from
where it started. The window ends (0.2 V and vdd - 0.2 V) therefore reach
much further, and the loop's fast path still sees only ``Nctrl``.

Gate leakage
------------

The ten coarse devices draw gate current through ``Rcoarse``, so
``vcoarse`` sits a little below ``vctrl``. At the top of the window at
0.665 V and 125 C this is 4.9 mV at tt, 5.8 mV at ss and 3.9 mV at ff,
which costs about 1% of frequency at that end. The bench takes it from
an operating point of the ring with ``coarse_tune`` and counts it in every
margin. A larger ``Rcoarse`` would lower the corner further, but it would
also raise this drop in proportion.

During the search the coarse pair sits at vmid, so an error in vmid moves
every band centre by Kc times that error, about 2.4 MHz per mV at tt. The
bench holds vmid ideal. The equalizer's reset pulls vmid a few millivolts
low while ``eq_en`` is low, which lowers the centres that the search counts
and so adds to the room at the top end, where the margin is least.

Nodes for other benches
-----------------------

The coarse node is ``vcoarse`` inside ``clockgen_osc``, that is
``xosc.vcoarse`` (``xcg.xosc.vcoarse`` in the loop bench's whole deck). Its
centre value is vmid. With ``eq_en`` low the cell holds it there, so a run
that starts from an operating point needs no clamp. A run that starts with
``uic`` must set it at vmid with ``.ic``, because from 0 V the hold switch
needs some 0.1 us to bring it up. Once ``eq_en`` is high the node moves
with a time constant thousands of times longer than any transient of the
loop, so it stays at its start value. The ring subcircuit has ``vcoarse``
as a port after ``vctrl``, and a bench that instantiates the ring alone
ties it to vmid.

Band-hold bench
---------------

``clockgen/bandhold.py`` is a command bench (``band_hold``). It takes the
models, rscale, cscale and cwire of the corner from ``$SIGNOFF_HEADER``
and sets the supply and temperature itself, with literal supply sources
and ``option temp`` before each transient.

1. It counts band centres at 0.70 V and 25 C with ``vctrl`` and
   ``vcoarse`` at vmid, starting with band 3 and then every band next to
   the ones the targets of 750, 875 and 1000 MHz choose (nearest centre,
   as the search picks them).
2. A target can sit anywhere up to midway to a neighbour's centre, so the
   worst targets of a band are those two midpoints. The end bands have no
   neighbour on one side, and there the real targets and the centre bound
   the range instead.
3. For each chosen band it measures the top of the window at 0.665 V and
   125 C and the bottom at 0.735 V and -40 C, with ``vcoarse`` at its DC
   level from the operating point.
4. The room is the distance from the worst target to the window end, as a
   share of the target, and ``margin_pct`` is the least room of all.

Each transient runs the ring with its real loads (five edge detectors and
a copy of the divider's input on every phase), every ``veq`` tied to vmid
as the equalizer's reset holds it, and the coarse node driven at its level.
The combiner, spine buffer and divider counter sit behind those inputs. In
a one-off comparison at tt (band 3, its centre and both far ends) they moved
the ring by under 0.005%, so we left them out, which halves each run.

Each run starts from a kick, and the period is the mean of two cycles after
3.5 ns, with a 3 ps step. At -40 C a 4 ps step made ngspice give up on some
bottom ends. A run that stops on too small a time step is repeated with
half the step.

The far ends (the bottom at 0.665 V and 125 C and the top at 0.735 V and
-40 C) lie much further from any target, and ``--every-end`` measures them
too. ``--fine`` halves the step and doubles the settling time and the
count. At tt both moved the margin by 0.005%:

===================================  ========  =======================
Run (tt)                             margin    far ends, least room
===================================  ========  =======================
``--corner tt``                      7.127%    not run
``--corner tt --every-end --fine``   7.132%    40.2% (top at -40 C)
===================================  ========  =======================

Results
-------

``python3 -m clockgen.bandhold --corner CORNER --workers 2`` at each
corner. B is 0.665 V and 125 C, and C is 0.735 V and -40 C.

======  ==============  ===================  ============  ==========  ======  =====
Corner  Bands for       Least room, top      Least room,   margin_pct  CPU     Wall
        N = 6, 7, 8     at B                 bottom at C               (s)     (s)
======  ==============  ===================  ============  ==========  ======  =====
tt      4, 3, 3         7.13% (band 4)       63.3%         7.13        117     83
ss      2, 1, 0         9.85% (band 2)       64.2%         9.85        135     89
ff      7, 6, 5         5.52% (band 7)       61.7%         5.52        153     97
======  ==============  ===================  ============  ==========  ======  =====

The least room is always at the top of the window at B, the slow end. For
example, at ff band 7 is chosen for 750 MHz, and a target midway to band 6
would be 803 MHz. At B the top of band 7 reaches 848 MHz, which leaves
5.5%. The same band with the fast path alone fell 1.8% short of the real
750 MHz target.

These runs had two ngspice runs side by side on a loaded machine. Under
signoff the bench runs three, and its limit is 6 minutes.

Loop dynamics
-------------

The ring's gain from ``vctrl`` is now Kf + Kc/(1 + s tau), which is a
pole-zero doublet. Its pole lies at 1/(2 pi tau) and its zero at
(1 + Kc/Kf) times that. Far above the zero the loop sees Kf alone, so the
crossover and the bandwidth do not move. ``python3 -m clockgen.bandhold
gains --corner CORNER`` measures Kf and Kc at the 5 GHz lock point at the
corner's own supply and temperature (``vcoarse`` held for Kf), and feeds
them to a linear model of the loop with pump code 5, the corner's filter,
and half a reference period of PFD delay:

======  ====  ======  ======  ======  =====  ==============  =========  ==============  =====  ==============
Corner  Band  vctrl   Kf      Kc      Kc/Kf  Pole, zero      Crossover  Phase margin    Tail   Release
                      MHz/V   MHz/V          kHz             MHz        without, with   fs     mV, ps
======  ====  ======  ======  ======  =====  ==============  =========  ==============  =====  ==============
tt      3     0.400   981     2438    2.48   2.49, 8.67      2.97       61.41, 61.29    4      93, 79
ss      0     0.331   947     2330    2.46   1.73, 5.98      2.64       58.70, 58.61    3      96, 86
ff      6     0.384   1117    2747    2.46   3.89, 13.44     3.63       62.42, 62.27    6      81, 66
======  ====  ======  ======  ======  =====  ==============  =========  ==============  =====  ==============

The doublet costs 0.09 to 0.15 degrees of phase margin and leaves the
crossover where it was, so the slow path needs no change to the pump code
or the filter.

The step tail is the largest difference, after 2 us, between the phase
error after a 100 ps reference step with and without the slow path. It is
a few femtoseconds because the coarse node hardly moves during a 1 us
settling.

The one visible effect is the hand-over after the search. The loop locks
with ``vcoarse`` at vmid, and the fast path takes up the target's offset
from the band centre (81 to 96 mV for a target midway between bands, the
release offset above). Once ``eq_en`` is high, ``vcoarse`` follows
``vctrl`` over some tens of microseconds and the loop moves ``vctrl`` back
towards vmid. Tracking this slow ramp costs a static phase error at the PFD
of 66 to 86 ps at most (the release error), which fades as the hand-over
ends. That is far inside the lock detector's 1 ns window, and no cycle is
slipped.

Kv at lock
----------

``python3 -m clockgen.bandhold kv --corner CORNER --band BAND --vctrl V``
runs ``clockgen_osc`` with ``eq_en`` low, as the loop bench's tuning runs
do, at the corner's own supply and temperature, 5 mV either side of the
lock point, and counts cycles 12 to 14. We measured the former ring with
the same script in an export of the commit before the slow path (c3b661d),
with an empty ``coarse_tune.sp`` in place of the cell. Every point lies
within 5 MHz of 1000 MHz.

======  ====  ===================  ===================  ======
Corner  Band  Former ring          This ring            Change
======  ====  ===================  ===================  ======
tt      3     0.407 V, 951 MHz/V   0.416 V, 946 MHz/V   -0.5%
ss      0     0.363 V, 942 MHz/V   0.361 V, 952 MHz/V   +1.0%
ff      6     0.390 V, 1103 MHz/V  0.386 V, 1103 MHz/V  0.0%
======  ====  ===================  ===================  ======

These Kv values differ from the Kf of the gains runs above by up to 4%,
because the ring of those runs sees an ideal vmid and no equalizer. The
loop figures hardly depend on that difference.

Open points
-----------

* ``eq_en`` also switches the equalizer. If the register keeps the
  equalizer off, ``vcoarse`` stays at vmid and a band holds only as far as
  the fast path reaches, as before.
* The coarse pair replaces the fixed tail's noise with its own. It runs
  nearer its threshold than ``Nfixed`` did, so its current noise per unit
  current is higher, and the jitter model must take it from the pair's
  ``.noise`` figures. The 4 MOhm resistor's noise on ``vcoarse`` lies mostly
  below 10 kHz, where the loop removes it.
