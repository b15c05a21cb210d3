Charge pump, bias and loop filter
=================================

The pump steers two fixed currents. The up source and the down source stay
on all the time, and the PFD's ``up``/``upb`` and ``dn``/``dnb`` only
choose whether each current goes to ``vctrl`` or to the idle node
``vbuf``. Because ``vbuf`` is held at ``vctrl``, the tail nodes do not move
when a switch toggles, so no charge is shared with the filter.

Every device that carries the pump current is a unit cell: a two-gate
stack of 1-fin lvt devices over its own resistor of the filter's kind
(ideal, scaled by rscale). The resistor drops 80 to 100 mV and takes most
of a threshold offset, and it tracks the filter's R, so Icp x R holds over
the passive spread. Icp is ``icp[3:0]`` times one cell current, 1.42 uA at
tt. The files are ``spice/cp.sp``, ``spice/cp_amp.sp``, ``spice/bias.sp``
and ``spice/lpf.sp``, and their ports are listed in the block table.

Bias
----

Rref (60 kOhm x rscale) runs from vdd to ``ref``. A reference amplifier
holds ``ref`` at ``vmid``, so 0.35 V (vdd/2) lies across Rref, through a
pass device made of four nmos unit cells over 68 kOhm x rscale each. The
same cells, sharing the pass device's gate, sink the two outputs:

==========  =====  ===========  ==============================
Output      Cells  Current, tt  Received by
==========  =====  ===========  ==============================
``ibcp``    4      5.8 uA       pump reference diode (``ibias``)
``ibamp``   2      2.9 uA       cp_amp bias diode (``ibias``)
==========  =====  ===========  ==============================

Both outputs now sink current, so each receiver draws it out of a pmos
diode. Each amplifier input is four 1-fin gates in parallel and each load
sits on 200 kOhm, because the amplifier's offset lands directly on the
0.35 V across Rref. The amplifier's tail is a resistor, so it conducts
from the moment the supply rises and the loop has no zero-current state.

``vmid`` comes from two 10 kOhm x rscale resistors with 2 pF, which is a
5 kOhm source. The divider draws most of the bias block's 42 uA (tt).

Pump
----

``ibias`` is drawn out of four pmos unit cells over 55 kOhm x rscale. The
up source is 1, 2, 4 and 8 copies of the same cell, one group a code bit.
A bit connects its group's gates to ``ibias`` through a pmos switch, or
pulls them to vdd. The switches carry no current, so they cost none of the
0.2 V of headroom at the top of the window. The up current therefore passes
through two mirrors between Rref and ``vctrl`` (the bias block's cells and
the pump's cells), both degenerated.

The down source is 1, 2, 4 and 8 copies of an nmos two-gate cell, with the
same code bits at their gates, under a diode of one cell. One pmos unit
cell feeds that diode. cp_amp adds or removes current at ``nbias`` until
the idle branch sits at ``vctrl``, which can only happen when down equals
up, so the down path needs no resistors and every offset in it is trimmed
out. The output and idle switches are slvt (12 fins up, 8 fins down).

Idle branch
-----------

``cp_amp`` is a transconductor with a complementary input, because no
single pair works from 0.2 V to vdd - 0.2 V at every corner. It compares
``vbuf`` with ``vctrl``. In the idle state both currents flow into
``vbuf``, which has 2 pF to vss and nothing else to hold it, so ``vbuf``
settles at ``vctrl`` only when the down current equals the up current.
Its tails are 2.9 uA each, set from ``ibamp`` through a pmos diode. In a
transient with 15 mV steps of ``vctrl`` near 0.2 V at tt (a run outside
the benches), the trim settled with a time constant of about 8 ns, so
after a long up or down pulse during acquisition the down current stays
off its trimmed value for a few tens of nanoseconds.

Filter
------

``lpf`` holds R = 12 kOhm, C1 = 40 pF and C2 = 1.5 pF, all scaled by the
corner. Two single nmos switches tie ``n1`` and ``vctrl`` to ``vmid``
while ``preset`` is high. From a cold supply, ``n1`` came within 1 mV of
``vmid`` after 1.6 us at tt, 2.3 us at ss and 1.0 us at ff (first pump),
so the first band-search window should not start before that.

Benches
-------

``benches/cp.sp`` reads the currents at DC. An idle copy of bias, pump and
amplifier settles with both currents in ``vbuf`` and ``vctrl`` held
through 1 Ohm. A second, identical copy has one current steered into its
``vctrl`` at a time, with its ``vctrl`` following the idle copy's and its
``vbuf`` held where the idle copy's ``vbuf`` sits, so it carries exactly
the trim that the idle state gives. A DC sweep of ``vctrl`` from
mid-supply out to four steps beyond each end of the window then gives up,
down and the idle offset. The currents of the four code bits are read at
mid-supply, and every code is the sum of its bits, because the groups
share nothing but the tail node (0.3% at code 15 against a run of every
code at tt). The compliance window is where up and down both stay within
10% of their mid-supply values.

``benches/cp_share.sp`` drives the pump from the real PFD with ``ref``
and ``fb`` rising together, lets ``vctrl`` go at 2 ns and reports the step
that the reset overlap leaves on it (``cs_step_mv``). ``benches/cp_leak.sp``
reads the current that the idle pump, amplifier and filter draw from
``vctrl``.

Run them with ``python3 -m clockgen.deck benches/cp.sp --corner tt``, and
the same for ``cp_share`` and ``cp_leak``. Each takes under 30 s of CPU
at every corner (cp 23 to 28 s, cp_share 16 to 22 s, cp_leak 2 to 7 s).

Results
-------

All figures are schematic, at code 7, from ``benches/cp.sp`` unless the
row says otherwise. The window is 0.2 V, vdd/2 and vdd - 0.2 V.

=====================  =====================  =====================  =====================
Figure                 tt                     ss                     ff
=====================  =====================  =====================  =====================
iup_ua (lo/mid/hi)     10.14 / 9.96 / 9.36    8.03 / 7.86 / 7.16     13.32 / 13.08 / 12.46
idn_ua (lo/mid/hi)     10.13 / 9.96 / 9.41    8.00 / 7.86 / 7.24     13.30 / 13.08 / 12.50
mismatch_pct           0.51                   1.19                   0.32
droop_pct              6.0                    8.9                    4.7
window_lo_v            0.14 or lower          0.147 or lower         0.133 or lower
window_hi_v            0.515                  0.465                  0.569
amp_offset_mv          4.1                    6.6                    3.8
bias_ua                42.1                   33.5                   55.0
icpr_v                 0.1195                 0.1131                 0.1256
cs_step_mv (cp_share)  -0.014                 -0.007                 -0.026
leak_max_pa (cp_leak)  32                     32                     56
=====================  =====================  =====================  =====================

``window_lo_v`` is the end of the sweep, four steps below 0.2 V, where the
currents had not yet fallen by 10%. At ss the up source has just 10% left
at vdd - 0.2 V, so the window's top is also the top of its compliance.
``droop_pct`` is how far the up current falls from mid-supply to the top
of the window.

Icp for every code at mid-supply, in uA:

====  =====  =====  =====    ====  =====  =====  =====
Code  tt     ss     ff       Code  tt     ss     ff
====  =====  =====  =====    ====  =====  =====  =====
1     1.42   1.13   1.86     9     12.80  10.10  16.81
2     2.84   2.26   3.73     10    14.22  11.23  18.68
3     4.26   3.39   5.60     11    15.64  12.36  20.54
4     5.69   4.50   7.47     12    17.07  13.47  22.41
5     7.11   5.63   9.34     13    18.49  14.60  24.28
6     8.54   6.75   11.21    14    19.92  15.72  26.15
7     9.96   7.89   13.07    15    21.34  16.86  28.01
8     11.38  8.97   14.94
====  =====  =====  =====    ====  =====  =====  =====

Pump code per band
------------------

The ring bench gives Kv of about 0.9 times the ring frequency per volt in
every band, so Kv/N, and with it Icp x R x Kv/(2 pi N), would be the same
at N = 6, 7 and 8 if Kv held across the window. At N = 8 the Kv measured at
lock (971, 992 and 1078 MHz/V at tt, ss and ff) and code 7 give Icp x R x
Kv/(2 pi N) of 2.31, 2.23 and 2.69 MHz. The design review's hand
calculation, with half a reference period of PFD delay, puts the
closed-loop bandwidth about 1.5 times above that figure (5.1 MHz at tt
against 3.3 MHz for the first pump's code 5), which gives 3.5, 3.3 and
4.2 MHz. That is why code 7 is the nominal code.

The model bench then showed that the lock point moves within a band from
corner to corner, and Kv falls near the top of the window. We ran it at
each corner on this pump (``python3 -m clockgen.modelbench --corner tt``
and the same at ss and ff, with its pump code set to 7):

======  =====  ===========  ==========  =========  ===========
Corner  N      Band         Kv (MHz/V)  vctrl (V)  Bandwidth
======  =====  ===========  ==========  =========  ===========
tt      6      4            785         0.309      3.76 MHz
tt      7      3            821         0.284      3.34 MHz
tt      8      3            966         0.404      3.37 MHz
ss      6      2            525         0.427      2.18 MHz
ss      7      1            692         0.389      2.57 MHz
ss      8      0            932         0.343      3.13 MHz
ff      6      7            827         0.304      4.15 MHz
ff      7      7            687         0.442      2.83 MHz
ff      8      6            1034        0.397      3.81 MHz
======  =====  ===========  ==========  =========  ===========

Peaking stayed between 0.85 and 1.59 dB. With one code, ss at N = 6 falls
under 2.5 MHz, so each band gets its own code. The bandwidth follows the
code almost in proportion (3/7 of the current gave 0.42 of the bandwidth
at tt), so we scaled each band's code to bring its runs near 3.9 MHz, the
middle of 2.5 to 6 MHz on a log scale. Band 7 holds two runs at ff and
takes their geometric mean, and band 5, which no run used, takes its
neighbours' code.

=====  =====  =====  =====  =====  =====  =====  =====
ICP0   ICP1   ICP2   ICP3   ICP4   ICP5   ICP6   ICP7
=====  =====  =====  =====  =====  =====  =====  =====
9      10     12     8      7      7      7      8
=====  =====  =====  =====  =====  =====  =====  =====

Scaled from the runs above, this table gives 3.2 to 4.7 MHz at the three
corners, and with the seeds' 0.88 to 1.05 it stays within 2.8 to 5.0 MHz.
These figures are scaled, not simulated with the table. The table only
holds for the bands the model bench chose. A band can lock anywhere in its
range at other supplies and temperatures, and in band 7 at ff Kv already
differs by 20% between N = 6 and 7, so a calibration that measures Kv per
band (the review's second option) is the lasting fix. A code step is 14%
at code 7 and 8% at code 12.

Mismatch
--------

``make pump-seeds`` (``python3 -m clockgen.pumpseeds --corner tt --jobs
2``) gives every device of bias, cp and cp_amp its own delvtrand, drawn
with a sigma of 10 mV from ten named fixed seeds. The kit has no mismatch
models, so this is the project's own model. Each seed runs the pump
bench's circuit with a short sweep at code 7, and prints up, down, their
ratio to the nominal current, the worst up/down mismatch over the window
and the worst idle offset. A corner takes 95 s of CPU (66 s wall) at tt,
83 s at ss and 110 s at ff.

=======  ======  ======  =====  =========  =========
Seed     iup_ua  idn_ua  Ratio  Match (%)  Offset mV
=======  ======  ======  =====  =========  =========
nominal  9.962   9.962   1.000  0.51       4.1
alder    9.712   9.700   0.975  0.61       13.0
birch    9.811   9.872   0.985  2.27       21.5
cedar    9.307   9.197   0.934  2.03       42.5
elm      9.466   9.405   0.950  2.79       20.6
hazel    10.088  10.096  1.013  1.49       12.5
larch    10.426  10.378  1.047  1.86       14.8
maple    10.202  10.180  1.024  1.05       8.3
oak      8.774   8.721   0.881  3.28       23.3
rowan    9.966   9.979   1.000  1.79       17.2
willow   9.436   9.364   0.947  4.36       27.7
=======  ======  ======  =====  =========  =========

Over the ten seeds at each corner:

==================  =====  =====  =====
Figure              tt     ss     ff
==================  =====  =====  =====
icp_min_ratio       0.881  0.882  0.882
icp_max_ratio       1.047  1.043  1.048
icp_sigma_pct       5.0    4.9    5.0
mismatch_max_pct    4.4    4.4    3.5
offset_max_mv       42.5   39.5   44.6
==================  =====  =====  =====

The lowest seed is oak and the highest larch at every corner. The first
pump gave 0.41 to 1.58 over the same kind of run. For the model, Icp at a
corner lies within 0.88 to 1.05 times the nominal table.

The worst mismatch sits at the ends of the window. There the idle offset
(up to 45 mV, cp_amp's own offset) meets the sources' output conductance,
because the trim matches up and down at ``vbuf`` and not at ``vctrl``.

Static phase offset and reference spur
--------------------------------------

The settling run of the loop bench showed -7.9 ps of PFD phase error at tt
before its 100 ps step. We measured the three static sources on their own
at tt, with the pump described here:

=====================  ==================================  =============
Source                 Run                                 Offset
=====================  ==================================  =============
PFD asymmetry          ``benches/pfd.sp``, net_0_ps        1.1 ps
Up/down mismatch       ``benches/cp.sp``, at mid-supply    under 0.01 ps
Leakage on ``vctrl``   ``benches/cp_leak.sp``              under 0.03 ps
=====================  ==================================  =============

The PFD gives up 1.14 ps narrower than dn at zero phase error, so the loop
settles about 1.1 ps away to balance them. Mismatch moves the lock point by
the mismatch times the reset overlap (64 ps at tt), so 0.002% at
mid-supply is nothing, and the worst seed's 4.4% at the window's end is
2.8 ps. A leakage I_L needs I_L x Tref / Icp, so 32 pA at 10 uA is 0.03 ps.

Together these make about 1 ps, not 7.9 ps. The rest is not static. The
run averages cycles 17 to 32 after its start, and the filter zero at
330 kHz has a time constant of about 60 reference cycles, so the average
still holds part of the start transient. The undershoot to -16 ps after
the step and the slow creep back are the same tail. We did not rerun the
settling run with this pump. A run long enough to show the tail's end
(a few hundred cycles) would give the true static offset.

A static offset t_os delivers a charge Icp x t_os each reference cycle.
At 125 MHz the filter is C2 (the zero and C1 are far below), so the
fundamental of that pulse train puts Icp x t_os / (pi x C2) on ``vctrl``.
The ring turns it into phase modulation of Kv x V / Fref, five times
larger at the 5 GHz output, and each spur is half of that. At ss (Icp
7.86 uA, C2 = 1.8 pF, Kv 992 MHz/V) 1 ps gives -91 dBc, and even the
whole 7.9 ps would give -73 dBc, far under the -35 dBc of the
specification. The spur row will be set by something else, for example
the charge that moves within the reset overlap, and it needs the loop's
steady cycles to measure.

Limitations
-----------

* The up source falls 6% (tt) to 9% (ss) across the window, more than the
  first pump's 5%, because the degeneration takes 80 mV of the 0.2 V of
  headroom. At ss the compliance window ends at vdd - 0.2 V.
* cp_amp's offset is up to 45 mV over the seeds, and with the output
  conductance that leaves up to 4.4% mismatch at the ends of the window.
* The bench's operating point needed 1 GOhm on every node at ff, and one
  measuring copy rather than two (see the design-failure note on it).
* The code currents beyond the four bits are sums, not separate runs.
