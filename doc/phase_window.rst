Phase window
============

The phase window watches the PFD's pump pulses and tells the control logic
whether the loop's phase error stayed within about 1 ns. Its output
``phase_ok`` is low after a reference cycle in which ``up`` or ``dn``
stayed high for more than 1 ns, and high otherwise. The lock detector only
declares lock after 128 cycles with ``phase_ok`` high, which is what keeps
a railed loop that slips one cycle in several hundred from being called
locked (*Control logic*, Lock and loss of lock). The cell is
``phase_window`` in ``spice/phase_window.sp``.

=========  =========  ======================================================
Port       Direction  Description
=========  =========  ======================================================
ref        in         125 MHz reference, the same net as the PFD's ``ref``
up, upb    in         PFD up pulse and its complement
dn, dnb    in         PFD down pulse and its complement
phase_ok   out        low after a cycle with a pulse over 1 ns, changes only
                      on the falling edge of ``ref``
vdd, vss   supply
=========  =========  ======================================================

How it works
------------

A NAND of ``upb`` and ``dnb`` gives ``any``, which is high while either
pulse is. ``any`` charges a timing node through 450 kOhm, and an nmos
empties that node as soon as ``any`` falls, so the timer starts from zero
on every pulse. An inverter on the timing node trips near vdd/2, which
takes about 0.7 RC, and sets a NAND latch, the late flag. The flag
therefore records any pulse that lasted longer than the timer.

Once per reference cycle the flag is moved to the output and cleared. A
flip-flop of pass gates takes the flag's complement on the falling edge of
``ref``, and four gate delays later a clear pulse of five gate delays
resets the flag. The clear comes after the flip-flop has closed, so a flag
set just before the edge is never lost. The window of one reference cycle
therefore runs from one falling edge of ``ref`` to the next. An ``up``
pulse starts on the rising edge of ``ref`` and a ``dn`` pulse starts on the
fb edge before it, so with phase errors up to about 3 ns the whole pulse
and the timer's crossing fall in the same window. Larger errors are
flagged as well, though possibly in the cycle before or after.

The NAND loads ``upb`` and ``dnb`` with one fin each, so ``up`` and ``dn``
carry a copy of the same inverter. The PFD times ``up`` against ``upb``
to within 3 ps, and equal loads keep it that way. The only load on ``ref``
is one 1-fin inverter.

Threshold over the corners
--------------------------

An ideal resistor into an ideal capacitor would not hold the threshold.
Both scale together over the corners, so RC moves from 0.64 to 1.44 of its
typical value, which is outside the +-30% that the lock detector can live
with. We use the gate of a 40-fin pmos in inversion as the capacitor. Its
oxide is 1.25 nm thick at ss and 0.75 nm at ff (1.0 nm at tt), so the
gate capacitance falls at ss just as rscale rises, and the threshold moves
far less than RC would. The pmos has its source and bulk at vdd and its drain
on a node of its own, because drain and source on one net make the
operating point singular.

In lock the PFD's pulses last only the reset overlap (35 to 64 ps). The
timer then rises by about 22 mV, far below the trip point near vdd/2.

Timing to the logic
-------------------

``phase_ok`` changes 26 to 45 ps after the falling edge of ``ref`` and is
then steady for the rest of the cycle. The logic takes it on the rising
edge of ``ref_clk`` through its two-flop synchroniser, so the setup time is
half a reference period minus that delay, about 3.95 ns. A pulse
that starts on rising edge k is seen at the output after falling edge k,
by the first synchroniser flop at rising edge k+1, and by the lock
detector one cycle later.

The threshold is on the pulse width, which is the phase error plus the
reset overlap. Behind the real PFD a cycle is flagged from 0.90 to 0.98 ns
of phase error over the corners (below), just inside the +-1 ns that the
logic assumes.

Bench
-----

``benches/phase_window.sp`` drives ``ref`` and ideal ``up``, ``upb``,
``dn`` and ``dnb`` sources with 5 ps edges into the cell, and loads
``phase_ok`` with a 1-fin inverter for the logic's input. Each run has
three reference cycles. Cycles A and C carry a 60 ps pulse on both sides,
as in lock, and cycle B the test pulse. A test pulse on ``up`` starts 20 ps
after ``ref`` crosses vdd/2, and one on ``dn`` ends 80 ps after it.
In both cases the other side has a 60 ps pulse that ends together with
the test pulse, as the PFD's reset ends both. ``phase_ok`` is sampled
0.1 ns before each rising edge of ``ref``.

The bench first runs widths of 0.1, 0.6, 0.8, 1.2, 1.5 and 3 ns on each
side. It then bisects the threshold on each side, seven runs between the
widest width that passed and the narrowest that was flagged, to 3 ps. It
prints:

===================  ==========================================================
Figure               Meaning
===================  ==========================================================
late_up_WIDTHps      1 when a pulse of that width on ``up`` was flagged
late_dn_WIDTHps      the same on ``dn``
threshold_up_ns      width at which an ``up`` pulse starts to be flagged
threshold_dn_ns      the same for ``dn``
threshold_ns         mean of the two
lock_cycles_late     cycles A and C flagged over all fixed runs, must be 0
lock_ramp_mv         peak of the timing node in a lock cycle
unclean_samples      samples of ``phase_ok`` between 10% and 90% of vdd
output_delay_ps      falling edge of ``ref`` to ``phase_ok`` falling
power_uw             vdd times the mean supply current over cycle C
runs                 transient runs made (26)
===================  ==========================================================

The power leaves out the charge that ``ref``, ``up``, ``dn`` and their
complements draw from their drivers, which is the gate charge of five
inputs of one nmos and one pmos fin each. Each run must reach its stop time
and every measure must succeed, or the deck prints an error and ngspice
exits with status 1.

Results
-------

Each column comes from ``python3 -m clockgen.deck benches/phase_window.sp
--corner CORNER`` at that corner.

==================  ======  ======  ======
Figure              tt      ss      ff
==================  ======  ======  ======
threshold_up_ns     0.998   1.067   0.948
threshold_dn_ns     0.998   1.067   0.945
threshold_ns        0.998   1.067   0.947
lock_cycles_late    0       0       0
lock_ramp_mv        22.2    20.9    22.6
unclean_samples     0       0       0
output_delay_ps     33.8    44.5    26.1
power_uw            0.42    0.43    0.49
CPU time (s)        68      64      84
==================  ======  ======  ======

At every corner the pulses of 0.1, 0.6 and 0.8 ns pass and those of 1.2,
1.5 and 3 ns are flagged, on both sides. The threshold lies within +7%
and -5% of 1 ns, well inside +-30%.

The bench runs with a step limit of 5 ps. A copy of the tt deck with a
limit of 2 ps gave a threshold of 0.998 ns on ``up`` and 0.995 ns on
``dn`` (one bisection step apart from the 5 ps run), 22.8 mV, 33.3 ps and
0.42 uW, in 179 s of CPU. With a limit of 1 ps the transient stops with
"timestep too small" at an edge of ``ref``, and the deck then reports the
early stop as an error.

Behind the PFD
--------------

``benches/phase_window_pfd.sp`` puts the cell behind the real PFD, with
1 fF on each of its outputs for the pump switches, and bisects the phase
error of one reference cycle (fb late, then fb early) at which the cycle is
flagged. It starts each side from 0.5 ns, which must pass, and 1.5 ns,
which must be flagged, and narrows that to 8 ps in seven more runs. Each
column comes from ``python3 -m clockgen.deck benches/phase_window_pfd.sp
--corner CORNER``. This deck is not a sign-off bench.

==================  ======  ======  ======
Figure              tt      ss      ff
==================  ======  ======  ======
error_late_ns       0.934   0.980   0.902
error_early_ns      0.926   0.973   0.895
lock_cycles_late    0       0       0
CPU time (s)        113     122     96
==================  ======  ======  ======

The phase thresholds sit 45 to 95 ps below the pulse-width thresholds,
because the PFD's reset overlap adds to every pulse. Over the three
corners a cycle is flagged from 0.90 to 0.98 ns of phase error.

Limitations
-----------

The block benches run the cell at the three corners' own supply and
temperature only, with ideal pulse sources and behind the PFD alone. In the
product the cell sits in ``clockgen_front`` beside the PFD, so the loop
bench's ten transistor cycles carry it and print ``phase_flagged``, the
cycles in which ``phase_ok`` went low (0 at tt in ``make loop CORNER=tt`` on
commit af11bad, with 13.2 ps of lock error). The loop bench's behavioural
settling runs leave the cell out and load the PFD with a copy of its input
gates (``phase_window_inputs`` in ``spice/clockgen.sp``). The pmos gate capacitance is taken from the kit's models as
they stand, and the threshold's spread rests on their oxide thickness per
corner. Mismatch was not simulated. The timing node rises by about 0.25
mV/ps where the inverter trips (tt), so a 10 mV offset of that inverter
would move the threshold by some 40 ps, which is an estimate from the
slope and not a run.
