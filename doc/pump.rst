Charge pump, bias and loop filter
=================================

The pump steers two fixed currents. The up source and the down source stay
on all the time, and the PFD's ``up``/``upb`` and ``dn``/``dnb`` only
choose whether each current goes to ``vctrl`` or to the idle node
``vbuf``. Because ``vbuf`` is held at ``vctrl``, the tail nodes do not move
when a switch toggles, so no charge is shared with the filter.

Every device that carries the pump current sits over its own resistor of
the filter's kind (ideal, scaled by rscale). The resistor drops 60 to
100 mV and takes most of a threshold offset, and it tracks the filter's
R, so Icp x R holds over the passive spread. Icp is ``icp[3:0]`` times one
cell current, 2.26 uA at tt. The files are ``spice/cp.sp``, ``spice/cp_amp.sp``, ``spice/bias.sp``
and ``spice/lpf.sp``, and their ports are listed in the block table.

Bias
----

The pump's reference ``ibcp`` comes from four followers with their gates
on ``vmid``, each over 28 kOhm x rscale: two 2-fin lvt devices and two
4-fin rvt devices. Each sinks ``vmid`` less its threshold across its
resistor, so the current rises where the ring's gain per volt falls. The
ring's vctrl pair sees a window referred to ground while its threshold
moves by some 80 mV over temperature, so its gain at vmid runs from about
0.55/V of the frequency (fast, 0.735 V, 125 C) to 2.0/V (slow, 0.665 V,
-40 C). The followers' current times that gain stays within about 10% of
its tt value over the corners and their crossings. lvt followers alone
follow temperature too little and rvt alone too much, which is why there
are two of each. Each is a single gate, because a two-gate lvt follower
has a second DC solution near ``vmid`` at ff and -40 C.

Rref (60 kOhm x rscale) runs from vdd to ``ref``. A reference amplifier
holds ``ref`` at ``vmid``, so vdd/2 lies across Rref, through a pass device
made of four nmos unit cells over 68 kOhm x rscale each. Two more cells,
sharing the pass device's gate, sink the amplifier's bias:

==========  ===========================  =============  ================================
Output      Cells                        Current, tt    Received by
==========  ===========================  =============  ================================
``ibcp``    4 followers on ``vmid``      9.0 uA         pump reference diode (``ibias``)
``ibamp``   2 cells on the amplifier     2.9 uA         cp_amp bias diode (``ibias``)
==========  ===========================  =============  ================================

Both outputs sink current, so each receiver draws it out of a pmos diode.
Each amplifier input is four 1-fin gates in parallel and each load sits on
200 kOhm, because the amplifier's offset lands directly on the 0.35 V
across Rref. The amplifier's tail is a resistor, so it conducts from the
moment the supply rises and the loop has no zero-current state.

``vmid`` comes from two 6 kOhm x rscale resistors with 2 pF, which is a
3 kOhm source, so that C1 and the coarse node settle onto it within the
preset wait (Filter). The divider draws most of the bias block's 65 uA
(tt; 52 uA at ss and 86 uA at ff).

Pump
----

``ibias`` is drawn out of four pmos unit cells of 2 fins over 27.5 kOhm x
rscale. The
up source is 1, 2, 4 and 8 copies of the same cell, one group a code bit.
A bit connects its group's gates to ``ibias`` through a pmos switch, or
pulls them to vdd. The switches carry no current, so they cost none of the
0.2 V of headroom at the top of the window. The up current therefore passes
through one degenerated mirror between the followers and ``vctrl``.

The down source is 1, 2, 4 and 8 copies of an nmos two-gate cell, with the
same code bits at their gates, under a diode of one cell. One pmos unit
cell feeds that diode. cp_amp adds or removes current at ``nbias`` until
the idle branch sits at ``vctrl``, which can only happen when down equals
up, so the down path needs no resistors and every offset in it is trimmed
out. The output and idle switches are slvt (24 fins up, 16 fins down).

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

``lpf`` holds R = 6 kOhm, C1 = 80 pF and C2 = 3 pF, all scaled by the
corner. R's own noise reaches the ring through its gain per volt, which is
greatest cold at the low supply, and there it gives most of the random
jitter: at ss, 0.665 V and -40 C the model gives 3.50 ps from R and
2.08 ps from the pump, 4.16 ps in all (root sum of squares). R is 6 kOhm, with C1, C2 and the pump current sized with it,
so that the loop gain, its zero and its pole sit where a 12 kOhm filter
with half the current would put them, at half the noise power of R and
the pump (failure note "Loop: the filter's noise cold at the low
supply").

Two single nmos switches (16 and 4 fins) tie ``n1`` and ``vctrl`` to
``vmid`` while ``preset`` is high. From either end of the window, ``make
preset-check`` brings ``vctrl``, ``n1`` and ``vcoarse`` within 0.2 mV of
vdd/2 (tt) and 1.7 mV (ss) by cycle 300, and the sequencer's 256-cycle
wait leaves the first band count within 0.19 counts (Control logic).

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
row says otherwise, each bench run at each corner on the netlists of
commit fa7acec. The window is 0.2 V, vdd/2 and vdd - 0.2 V.

=====================  =====================  =====================  =====================
Figure                 tt                     ss                     ff
=====================  =====================  =====================  =====================
iup_ua (lo/mid/hi)     16.19 / 15.88 / 15.17  14.77 / 14.47 / 13.34  20.54 / 20.11 / 19.34
idn_ua (lo/mid/hi)     16.15 / 15.88 / 15.24  14.71 / 14.47 / 13.52  20.50 / 20.11 / 19.39
mismatch_pct           0.46                   1.36                   0.29
droop_pct              4.4                    7.8                    3.8
window_lo_v            0.14 or lower          0.147 or lower         0.133 or lower
window_hi_v            0.545                  0.478                  0.585
amp_offset_mv          5.6                    8.8                    5.1
bias_ua                65.4                   52.0                   85.7
icpr_v                 0.0953                 0.1042                 0.0965
cs_step_mv (cp_share)  -0.017                 -0.008                 -0.030
leak_max_pa (cp_leak)  81                     95                     129
=====================  =====================  =====================  =====================

``window_lo_v`` is the end of the sweep, four steps below 0.2 V, where the
currents had not yet fallen by 10%. At ss the compliance ends 13 mV above
vdd - 0.2 V. cp_leak runs with 100 GOhm shunts on every node, which add
some 13 pA (bench comment).
``droop_pct`` is how far the up current falls from mid-supply to the top
of the window.

Icp for every code at mid-supply, in uA:

====  =====  =====  =====    ====  =====  =====  =====
Code  tt     ss     ff       Code  tt     ss     ff
====  =====  =====  =====    ====  =====  =====  =====
1     2.26   2.10   2.87     9     20.40  18.62  25.84
2     4.53   4.17   5.74     10    22.67  20.69  28.71
3     6.80   6.27   8.61     11    24.94  22.79  31.58
4     9.07   8.29   11.49    12    27.21  24.81  34.46
5     11.34  10.40  14.36    13    29.47  26.92  37.33
6     13.61  12.46  17.23    14    31.74  28.98  40.21
7     15.87  14.56  20.10    15    34.01  31.08  43.07
8     18.14  16.52  22.97
====  =====  =====  =====    ====  =====  =====  =====

Pump code per band
------------------

With the followers, Icp x Kf at vmid holds over process, supply and
temperature, and the ring's gain per volt is the same in every band. What
is left is where each lock point falls in its band. The search can leave
a target up to 10% from a band's centre, and hot the top quarter of a band
has about 0.45 of the gain at vmid, so a hand-over near the top of a band
has the least bandwidth. The model bench ran with code 8 in every band at
the three corners and the twelve crossings of 0.665 and 0.735 V with -40
and 125 C (a copy of the netlists with the 12 kOhm filter and the 1-fin
pump cells, the model bench outside signoff; halving R while doubling C1,
C2 and Icp leaves every bandwidth where it was), and each band's code
centres its lock points on a log scale in 2.5 to 6 MHz, since the
bandwidth follows the code almost in proportion:

====  ====  ===========================================  ==========================================
Band  Code  Least bandwidth (MHz, scaled to the code)    Greatest bandwidth
====  ====  ===========================================  ==========================================
0     6     3.68 (ss, 0.665 V, -40 C, N = 8)             3.69 (the same, hand-over)
1     7     3.29 (ss, N = 8, hand-over)                  5.24 (ss, 0.735 V, -40 C, N = 8)
2     8     2.75 (ss, 0.735 V, 125 C, N = 8, hand-over)  5.69 (ss, 0.735 V, -40 C, N = 7)
3     6     3.26 (tt, 0.665 V, 125 C, N = 8, hand-over)  4.54 (tt, 0.665 V, 125 C, N = 7)
4     7     2.85 (tt, 0.735 V, 125 C, N = 8, hand-over)  5.89 (tt, 0.735 V, -40 C, N = 8)
5     6     3.97 (ff, 0.665 V, 125 C, N = 8)             4.45 (tt, 0.735 V, -40 C, N = 6)
6     6     3.02 (ff, 0.665 V, 125 C, N = 7, hand-over)  5.11 (ff, N = 7)
7     7     2.58 (ff, 0.735 V, 125 C, N = 7, hand-over)  5.73 (ff, N = 6)
====  ====  ===========================================  ==========================================

=====  =====  =====  =====  =====  =====  =====  =====
ICP0   ICP1   ICP2   ICP3   ICP4   ICP5   ICP6   ICP7
=====  =====  =====  =====  =====  =====  =====  =====
6      7      8      6      7      6      6      7
=====  =====  =====  =====  =====  =====  =====  =====

The scaled figures leave 2 to 5% at bands 2, 4 and 7, whose hand-over
points sit in the flat top quarter when hot. The sign-off rows, and the
two crossing rows of the model bench, run the model with this table.
A code step is 14% at code 7.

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
pump gave 0.41 to 1.58 over the same kind of run. These seeds ran on the
former bias, whose pump reference was vdd/2 over Rref, and have not been
run on the followers. A follower's threshold offset lands on its 60 to
80 mV of resistor drop, so its seed spread will be wider.

The worst mismatch sits at the ends of the window. There the idle offset
(up to 45 mV, cp_amp's own offset) meets the sources' output conductance,
because the trim matches up and down at ``vbuf`` and not at ``vctrl``.

Static phase offset and reference spur
--------------------------------------

The settling run of the loop bench showed -7.9 ps of PFD phase error at tt
before its 100 ps step. The three static sources were measured on their
own at tt, with the 1-fin pump cells and the vdd/2 pump reference that it
had before the followers (not run again since):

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
the step and the slow creep back are the same tail. The settling run was
not rerun with this pump. A run long enough to show the tail's end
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

* The up source falls 4% (tt) to 8% (ss) across the window, because the
  degeneration takes 60 to 80 mV of the 0.2 V of headroom. At ss the
  compliance window ends 13 mV above vdd - 0.2 V.
* cp_amp's offset is up to 45 mV over the seeds, and with the output
  conductance that leaves up to 4.4% mismatch at the ends of the window.
* The bench's operating point needed 1 GOhm on every node at ff, and one
  measuring copy rather than two (see the design-failure note on it).
* The code currents beyond the four bits are sums, not separate runs.
