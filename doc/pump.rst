Charge pump, bias and loop filter
=================================

The pump steers two fixed currents. The up source (a pmos mirror) and the
down source (an nmos mirror) stay on all the time, and the PFD's
``up``/``upb`` and ``dn``/``dnb`` only choose whether each current goes
to ``vctrl`` or to the idle node ``vbuf``. Because ``vbuf`` is held at
``vctrl``, the tail nodes do not move when a switch toggles, so no charge
is shared with the filter. The current comes from ``bias`` and is scaled
by ``icp[3:0]`` in binary steps of 2.75 uA, so code 8 gives 22 uA at tt.
The files are ``spice/cp.sp``, ``spice/cp_amp.sp``, ``spice/bias.sp`` and
``spice/lpf.sp``, and their ports are listed in the block table.

Pump
----

``ibcp`` from the bias block enters an nmos diode. Four code legs copy it
(2, 4, 8 and 16 fins against the diode's 4), each with a series switch
driven by its ``icp`` bit, and their sum feeds the pmos diode that biases
the up source 1:1. The up and down sources are two gates in series with
many fins, so they sit close to weak inversion and stay saturated with
0.2 V across source and switch at ss. The switches are slvt so that they
drop about 20 mV at the end of the window where headroom is short.

The down source gets most of its current from a fixed leg, an eighth of
the up source, into an nmos diode on ``nbias``. ``cp_amp`` adds or
removes current at that diode.

Idle branch
-----------

``cp_amp`` is a transconductor with a complementary input, because no
single pair works from 0.2 V to vdd - 0.2 V at every corner. It compares
``vbuf`` with ``vctrl``. In the idle state both currents flow into
``vbuf``, which has 2 pF to vss and nothing else to hold it, so ``vbuf``
settles at ``vctrl`` only when the down current equals the up current.
The loop therefore holds the idle branch at ``vctrl`` and matches the two
sources at the same time. For example, with the specification's 10 mV
threshold offsets, a replica-biased pump showed 5% to 37% mismatch over
ten seeds, and this one shows at most 3.2%.

The loop has a single pole at ``vbuf`` and follows a 50 mV step of
``vctrl`` with a time constant of 3 ns at tt (6 ns at ss, 2 ns at ff).
The PFD's reset overlap in lock hardly disturbs it. During acquisition a
long up or down pulse pulls ``vbuf`` away from ``vctrl``, and the down
current stays off its trimmed value for up to about 40 ns afterwards.
That only changes the gain of the loop while it is still far from lock.

Bias
----

A reference amplifier forces ``vmid`` = vdd/2 across a 69.3 kOhm x rscale
resistor through a two-gate pmos, and two more pmos copies give ``ibcp``
(5.2 uA) and ``ibamp`` (2.6 uA). Icp therefore follows vdd/rscale and Icp
x R stays near 0.26 V over the resistor spread. The amplifier's tail is a
resistor, so the amplifier conducts from the moment the supply rises and
the loop has no zero-current state. A transient of bias, pump, amplifier
and filter from 0 V, with supply ramps of 10 ns and of 1 us, starts up at
tt, ss and ff. That run is not part of a bench.

``vmid`` comes from two 10 kOhm x rscale resistors with 2 pF, which is a
5 kOhm source. The same divider draws most of the bias block's 49 uA.

Filter
------

``lpf`` holds R = 12 kOhm, C1 = 40 pF and C2 = 1.5 pF, all scaled by the
corner. Two single nmos switches tie ``n1`` and ``vctrl`` to ``vmid``
while ``preset`` is high. From a cold supply, ``n1`` comes within 1 mV
of ``vmid`` after 1.6 us at tt, 2.3 us at ss and 1.0 us at ff, so the
first band-search window should not start before that.

Bench
-----

``benches/cp.sp`` drives the pump from the real PFD, with ``ref`` and
``fb`` through 1 kOhm and 20 ps edges, and loads it with the real filter.
``vctrl`` is forced through 10 mOhm while the currents are measured.
Each point of the window turns up on for 3 ns and then down on for 3 ns.
1 uF on ``vbuf`` holds the idle-branch loop in its idle state during
these pulses, as it is during a short PFD pulse. ``cs_step_mv`` is the
step left on ``vctrl`` by one PFD overlap with ``vctrl`` free and the hold
removed. As an example of what it resolves, holding ``vbuf`` 100 mV above
``vctrl`` gives a step of 0.15 mV against 0.009 mV in the real circuit.

Run it with ``python3 -m clockgen.deck benches/cp.sp --corner tt``, and
add ``--set rscale=0.8`` or ``--set rscale=1.2`` for the resistor spread.

Results
-------

All figures are schematic, from ``benches/cp.sp``. The window is 0.2 V,
vdd/2 and vdd - 0.2 V.

==================  =====================  =====================  =====================
Figure              tt                     ss                     ff
==================  =====================  =====================  =====================
iup_ua (lo/mid/hi)  22.75 / 22.01 / 20.84  18.24 / 17.75 / 16.83  30.24 / 29.03 / 27.09
idn_ua (lo/mid/hi)  22.70 / 22.01 / 20.89  18.18 / 17.76 / 16.90  30.19 / 29.05 / 27.17
mismatch_pct        0.25                   0.40                   0.30
amp_offset_mv       4.4                    4.8                    4.9
bias_ua             48.9                   38.8                   64.1
icp1/4/8_ua         2.98 / 11.33 / 22.01   2.49 / 9.20 / 17.75    3.93 / 14.95 / 29.04
icpr_v              0.264                  0.256                  0.279
cs_step_mv          0.009                  0.012                  0.000
==================  =====================  =====================  =====================

At tt with rscale 0.8 and 1.2, icp8_ua is 26.9 and 18.7 and icpr_v is
0.258 and 0.269. The bench was also run once at the crossings:

=====================================  ============  =============  =======  ======
Case                                   mismatch_pct  amp_offset_mv  icp8_ua  icpr_v
=====================================  ============  =============  =======  ======
ss, 0.665 V, -40 C                     0.19          4.9            16.4     0.236
ff, 0.665 V, 125 C                     0.67          7.7            27.4     0.263
ss, 0.665 V, 125 C, R and C x 0.8      0.79          8.3            25.5     0.245
ff, 0.735 V, -40 C, R and C x 1.2      0.42          6.2            20.2     0.290
=====================================  ============  =============  =======  ======

Limitations
-----------

* Threshold offsets still move the absolute current a lot. Over ten fixed
  seeds at tt (10 mV sigma on every device of the four blocks, a run
  outside the benches), icp8_ua ranged from 9.0 to 34.8 uA, because
  every mirror from the reference resistor to the up source runs near
  weak inversion. Up and down still track, and the per-band code can
  absorb the rest.
* The same seeds put ``vbuf`` up to 43 mV from ``vctrl``, which is the
  amplifier's own offset. Holding ``vbuf`` 100 mV off gave a step of
  0.15 mV, so the charge shared per toggle stays under 0.3 fC, about
  0.01 ps of pump current.
* Icp falls by 8% across the window at tt (22.75 to 20.84 uA), from the
  output conductance of the sources.
* The code steps are not exactly binary. Code 1 gives 2.98 uA and code 4
  gives 11.33 uA at tt, because pbias rises at low current and lifts the
  drains of the legs.
* The switch inputs load the PFD with about 0.32 fF (``up``, ``upb``) and
  0.24 fF (``dn``, ``dnb``).
* The bench needs ``rshunt`` (100 GOhm) and the default solver. Without
  them the operating point failed at the cold corners, and with KLU at
  ff.
