Control logic
=============

The control logic runs on the 125 MHz reference and brings the loop up on
its own after reset. With the loop open it counts fb edges to choose the
ring band, then starts the equalizer and the pump, and watches the loop for
lock and for loss of lock. It also holds the registers, the pump code of
each band and the divide ratio. The top module is ``clockgen_ctrl`` in
``rtl/``, written as synthesisable SystemVerilog with one module a file:

==========================  ====================================================
Module                      Function
==========================  ====================================================
``clockgen_ctrl``           top level, band register and thermometer decode
``clockgen_sequencer``      start-up sequence, lock timeout and count of losses
``clockgen_band_search``    binary search and neighbour counts over band[2:0]
``clockgen_lock_detect``    running count of ref minus fb edges, lock and loss
``clockgen_fb_counter``     Gray-coded fb counter and its crossing to ref
``clockgen_regs``           register block and pump code table
``clockgen_sync``           two-flop synchroniser
==========================  ====================================================

``yosys -p "read_slang rtl/*.sv; synth -top clockgen_ctrl"`` reads and
maps it with no warning from the reader, to 1038 generic cells and 222
flip-flops, none of them a latch (commit 3155a64).

Ports
-----

==================  =========  ===================================================
Port                Direction  Description
==================  =========  ===================================================
ref_clk             in         125 MHz reference, the architecture's ``ref``
                               (``ref`` is a SystemVerilog keyword)
rst_n               in         reset, asserted low at once and released on
                               ref_clk through two flops
fb                  in         divided clock from ``div678``, clocks only the
                               fb counter
phase_ok            in         high after a reference cycle whose fb edge came
                               within 1 ns of the ref edge
addr[3:0]           in         register address
wdata[7:0], we      in         write data and write enable, taken on ref_clk
rdata[7:0]          out        read data, registered, valid one cycle after addr
band[2:0]           out        ring band, 0 is the fastest
th[7:1]             out        thermometer code of band for the stage loads
icp[3:0]            out        pump code of the present band
nsel[1:0]           out        divide ratio, 0 = 6, 1 = 7, 2 = 8
preset              out        holds vctrl at vmid with the pump off
cp_en, eq_en        out        pump and equalizer enables
locked              out        lock declared
==================  =========  ===================================================

All outputs come straight from flip-flops, so the analog side never sees a
decoding glitch. ``phase_ok`` comes from the analog side: a window
comparator at the PFD that reports whether up or dn stayed high for more
than 1 ns in the last reference cycle. The phase window cell beside the
PFD (``phase_window`` in ``clockgen_front``) drives it (Phase window).
The logic passes it through a two-flop synchroniser.

Start-up sequence
-----------------

After reset, or after a write of CTRL with enable set, the sequencer steps
through the states below. The state code is readable in STATUS.

====  ==========  ======  =====  =====  =================================================
Code  State       preset  cp_en  eq_en  Leaves
====  ==========  ======  =====  =====  =================================================
0     IDLE        1       0      0      on a write of CTRL with enable 1
1     PRESET      1       0      0      after 256 cycles after a reset or once the pump
                                        has run, else 16, to SEARCH (EQUALIZE with
                                        band_override)
2     SEARCH      1       0      0      when the search ends, to EQUALIZE, or to
                                        CAL_FAIL when no band is near enough
3     EQUALIZE    1       0      1      after 64 cycles, to LOCKING
4     LOCKING     0       1      1      on lock, to LOCKED; after 2048 cycles without
                                        lock, as on a loss
5     LOCKED      0       1      1      on a loss of lock
6     CAL_FAIL    1       0      0      only on a write of CTRL
====  ==========  ======  =====  =====  =================================================

eq_en is also gated by the eq_en bit of CTRL. The preset wait must bring
vctrl and vcoarse back from a rail to within a third of a count of vmid
before the first count. With preset high, C1 (80 pF) and the 16 pF of the
coarse node discharge into vmid's 3 kOhm through NMOS switches that run
weak near the top rail, and vmid itself is pulled up by some 80 mV at
first. The tail of that settling is about 360 ns at tt and 500 ns at ss,
and every mV left on vcoarse moves the count some 1.4 times more than a mV
on vctrl. The wait is therefore 256 cycles (2.05 us), after which the first
count of band 4 is at most 0.19 counts off at ss from either rail (``make
preset-check`` at tt, ss and ff; design failure note "Logic: a reset in
operation searched before vctrl was back at vmid").
rst_n can be pulsed in operation, so a reset always takes the long wait.
Only a restart by a CTRL write before the pump has run since the last full
wait takes 16 cycles, which let the synchronisers and the ring settle. The
equalizer is switched on while preset still holds vctrl, and it gets 64
updates (512 ns) to settle, so it is running well before the lock judgement
and before the pump starts.

A loss of lock, or 2048 cycles in LOCKING without lock, sets lol_sticky.
The first one sends the sequencer back to PRESET and a fresh search. A
second one before lock has held for 1024 cycles ends in CAL_FAIL. CAL_FAIL
is final: preset stays high, the pump and equalizer stay off and locked
stays low until software writes CTRL again. The lock timeout matters
because a railed loop is never declared locked (below), and without it
the sequencer would wait in LOCKING forever. In a bench run of a copy
with the timeout raised to 65536 cycles, made before the plant carried the
slow path, the railed case ended 13,580 cycles after reset with one
search, no loss and no cal_fail.

From the CTRL write after reset to locked, the sequence takes 2 cycles to
register the write, 256 cycles of preset, three or four search windows of
72 cycles, 64 cycles of equalizing, the loop's acquisition and the
128-cycle lock window. In the bench's plant this is 684 to 860 cycles (5.5
to 6.9 us) over the three corners and the three divide ratios, of which
the pump runs for 138 to 249 cycles. A restart after a loss of lock takes
as long.

rst_n must be held until the bias has started, because vmid and the
filter need 1.0 to 2.3 us from a cold supply (*Charge pump, bias and loop
filter*, Filter). The registers come out of reset two cycles after
rst_n rises, and a write before that is lost.

Band search
-----------

The search runs while the sequencer is in SEARCH and stops at once when
it leaves, so a restart never leaves an old search counting (design
failure note "Logic: a restart during the band search left the old search
running"). Each search step switches the band, waits 8 cycles for the ring
and the synchroniser, and counts fb edges over 64 reference cycles. The
count should be 64 whatever N is, since fb is the ring divided by N. The
search first runs a binary search on band[2:0]. It starts at band 4 and keeps a
bit whenever the count is 64 or more (the ring is fast enough, so a slower
band may be nearer). That search never counts band 0, so it then counts
whichever of its result and the two bands next to it were not counted yet,
and picks the band whose count is nearest 64 among everything it measured,
the first one counted on a tie. The band output, the band register and the
pump code reset to band 4, where the search starts, and never to band 0,
whose ring would run near 2.7 GHz at ff, far above the divider's range.

For example, at tt with N = 8 the ring must run at 1000 MHz. Band 4 counts
51 (too slow), band 2 counts 76 and band 3 counts 63, so the binary search
ends on band 2. Band 1 is then counted as well (92), and band 3 wins, 1
count from 64 (band centres of the model bench at tt). The search takes three or four windows, four here.

The bands step by 21%, so a target between two bands lies at most 10%
(6.4 counts) from the nearer one, and the synchroniser can add one count.
The search therefore flags a calibration failure only when the nearest
count is more than 7 away from 64, which means that no band covers
N x 125 MHz.

Lock and loss of lock
---------------------

The fb counter is a 10-bit binary counter on fb that also keeps a Gray
copy of its count in flip-flops. Each fb edge changes one bit of the Gray
code, so when the ref side samples it through two flops it reads either
the old or the new count, even when several fb edges fall in one reference
cycle. The ref side turns it back into binary. A free-running 10-bit ref
counter minus this count is the running count, which is never cleared.

While the pump runs, lock is declared after 128 reference cycles in which
the running count takes at most two neighbouring values and phase_ok is
high on every cycle. The count is allowed two values because in lock the
fb edge sits right on the ref edge, and the synchroniser may place it in
either cycle. Once locked, a count that reaches a third value (it has
moved by 2) is a loss of lock. In the bench, three missed fb edges show as
a loss 7 cycles later.

The phase condition is what catches a railed loop. If vctrl sits at the
end of its window with the ring 0.28% short, fb slips one cycle in 357.
The running count then moves by at most 1 in any 128 cycles, so the count
alone would declare lock, but the phase walks by 22 ps a cycle, which is
2.9 ns over the window and always more than the 2 ns that phase_ok allows.

Registers
---------

==========  ==========  ==================================================  =====  ==========
Address     Register    Bits                                                Reset  Access
==========  ==========  ==================================================  =====  ==========
0x0         CTRL        [0] enable, [2:1] nsel, [3] eq_en,                  0x0D   read/write
                        [4] band_override, [7:5] band_manual
0x1         STATUS      [0] locked, [1] lol_sticky, [2] cal_fail,           0x08   read, write 1
                        [5:3] state                                                to bit 1
0x2         BAND        [2:0] band                                          0x04   read
0x8 to 0xF  ICP0..ICP7  [3:0] pump code of band 0 to 7                      table  read/write
==========  ==========  ==================================================  =====  ==========

Every write of CTRL restarts the sequencer from PRESET when enable is 1
and stops it in IDLE when enable is 0, and it also forgets earlier losses.
So software sets nsel, eq_en and the band override in the same write that
starts the loop. With band_override set the search is skipped and
band_manual is used. Writing 1 to bit 1 of STATUS clears lol_sticky, and a
loss in the same cycle wins. Other addresses read 0.

The architecture places band[2:0] in STATUS, but with locked, lol_sticky,
cal_fail and state[2:0] that makes nine bits, so band has its own register
at 0x2. The pump codes reset to the design values, 6, 7, 8, 6, 7, 6, 6 and 7
for bands 0 to 7, from the one table ``ICP_DESIGN`` in ``clockgen_regs``. It is a flat
32-bit vector with band 0 in the lowest four bits, because Icarus takes no
array parameters.

Verification
------------

One command runs both tests and prints the two figures of the
specification's logic rows:

.. code-block:: sh

   python3 -m clockgen.logicbench

It is the command bench ``logic`` in the sign-off configuration, with
no_corners, since the plant carries all three corners itself. It stops
with an error when iverilog, vvp or cocotb is missing, when a simulation
or a cocotb test stops on an exception, or when a check is missing from
its output.

The reset test (``tests/logic/reset_tb.sv``) asserts rst_n, releases it
and samples all 28 output bits four times, twice in reset and twice after
it. It prints ``reset_unknown_bits``, the number of bits that were X or Z
in any sample.

The self-checking bench (``tests/logic/ctrl_bench.py``) runs in cocotb
with Icarus and closes the loop around the phase-domain model's cycle
plant (``Plant`` in ``clockgen/model.py``, wrapped by
``tests/logic/plant.py``). The plant has a tri-state PFD, the pump with the
band's measured current, the second-order filter solved exactly between
edges, the slow path into vcoarse, the ring with a straight tuning line per
band in vctrl and vcoarse that stops at the window ends, and the divider.
With preset high the filter, vcoarse and vmid settle through the preset
switches as measured at the corner, which agrees with transistors within
0.8 mV from 100 cycles on (*Phase-domain model*, Preset path). The plant
reads band, icp, preset, cp_en and nsel from the logic every cycle, drives
ref, fb and phase_ok, and advances from edge to edge, so a run of 1000
reference cycles takes about a second. Its numbers are the model bench's,
as ``make model-params`` recorded them in
``tests/cases/model_params_{tt,ss,ff}.json``:

=============================  ==========  ==========  ==========
Parameter                      tt          ss          ff
=============================  ==========  ==========  ==========
band 0 at vdd/2 (MHz)          1736        1106        3015
band 7 at vdd/2 (MHz)          454         289         792
Kv / f of the measured bands   1.77, 1.76  1.49, 1.45  1.76, 1.76
(1/V)
Kc / Kv                        1.33, 1.29  1.19, 1.42  1.41, 1.39
Icp at lock, N = 6, 7, 8 (uA)  15.88,      16.52,      20.12,
                               15.88,      14.49,      17.24,
                               13.61       14.43       17.24
R, C1, C2                      6 kOhm,     7.2 kOhm,   4.8 kOhm,
                               80 pF,      96 pF,      64 pF,
                               3 pF        3.6 pF      2.4 pF
Slow path (C)                  16 pF       19.2 pF     12.8 pF
vmid source (kOhm)             3.0         3.6         2.4
n1 switch at vmid, at the top  0.85, 7.6   1.23, 7.0   0.53, 7.4
of the window (kOhm)
=============================  ==========  ==========  ==========

Each check prints its name with pass or miss and the figures behind it.
The results below come from ``python3 -m clockgen.logicbench`` with the
parameter files of the current netlists (filter of 6 kOhm, 80 pF and
3 pF). All 58 checks pass (failures = 0) and reset_unknown_bits is 0. The
bench takes 27 s of CPU in the simulators on one core.

=======================  ==========================================================  ================================
Case                     Checks                                                      Result
=======================  ==========================================================  ================================
registers                register_reset_values, icp_write_read,                      pass
                         unmapped_reads_zero
lock at every corner     band, lock and sequence for each corner and N = 6, 7, 8     pass, locked 697 to 881 cycles
                         (27 checks), end_band_0 (ss, N = 8),                        after the CTRL write, phase
                         end_band_7 (ff, N = 6), thermometer_decode                  error within 0.8 ps of the
                                                                                     slow path's drift after 1100
                                                                                     cycles of lock
band override            band_override_lock, icp_follows_band                        pass, band 2 with ICP2 = 6,
                                                                                     no search
CTRL writes              enable_off_idle, enable_on_relock, equalizer_disabled,      pass, the band holds still
                         restart_during_search                                       through the preset wait after
                                                                                     a restart
ring too slow            cal_fail_no_band, search_reaches_band_0, cal_fail_final,    pass, cal_fail at cycle 556,
                         cal_fail_restart                                            held 3000 more, restarted by a
                                                                                     CTRL write
gap between bands        cal_fail_gap                                                pass, counts 55.2 and 74.2
railed loop              railed_never_locked, railed_searched_twice,                 pass, fb slips one cycle in
                         railed_cal_fail                                             352, never locked, cal_fail
                                                                                     after two searches
loss and recovery        loss_detected, preset_wait_after_loss, loss_relock,         pass, loss 7 cycles after three
                         lol_write_clear, losses_forgotten, second_loss_cal_fail     missed fb edges, search 256
                                                                                     cycles after the loss
reset in lock            band_reset_first, reset_in_lock_tt_high, _ss_high,          pass, band 4 in reset; first
                         _ff_high, _ss_low                                           count +0.053, +0.202, +0.002
                                                                                     and -0.141 from the settled
                                                                                     one
=======================  ==========================================================  ================================

The band check takes the band whose count at vdd/2 is nearest 64 in the
plant, or any band less than two counts further. Each count reads whole
edges, so it lies within one edge of the ring's own, and two counts can
swap. Note that tt at N = 7 sits between bands 3 (5.2 counts off) and 4
(6.3), so the logic can pick either, depending on where the divided phase
stands when the window opens. The sequence check asks that eq_en rise
before cp_en, that preset fall in the same cycle as cp_en rises, and that
icp show the band's code.

Once locked, the phase error is not zero, because the slow path is still
handing over from the search: vcoarse climbs from vmid towards vctrl, and
the loop tracks the ring's drift with a steady error of up to some 45 ps
(ss, N = 6). The lock check asks that the error after 1100 cycles of lock
lie within 10% and 2 ps of what the plant's ``ramp_error`` gives for that
drift, and that lock held throughout.

The reset cases lock at N = 8, put vctrl, n1 and vcoarse of the plant at a
rail, as after a loop that had railed for long, and pulse rst_n for two
cycles. They check that the search starts after the long wait and that its
first count, the plant's own fb cycles over the window, lies within a third
of a count of band 4's count with every node at vmid. In the railed case
the slow path's gain is set to zero, as if vcoarse were at the end of its
own range, because the slow path would otherwise bring a band 0.28% short
onto the target within some 100 us.

The same bench was also run once on the netlist that yosys's ``synth``
makes, written out as Verilog in place of ``rtl/`` on a copy of the
project (the bench's probe of lol_sticky took the netlist's flattened
name). All checks passed with the same lock times, and the reset test
found no unknown bit. That run is not part of the bench.

Planted fault
-------------

``tests/cases/faults/logic_lock_without_phase.patch`` drops phase_ok from
the lock judgement, so the running count alone decides. On a patched copy
the bench gives failures = 1 (commit 3155a64): railed_never_locked misses, with
lock declared at cycles 749 and 1791 of the railed case. The sign-off
configuration lists it as a fault on the row logic_bench.

Limitations
-----------

The plant's ring is a straight line in vctrl and vcoarse for each band,
with the gains of the model bench's points nearest mid-window, and it has
no noise. The equalizer's common-mode loop holds the mean of veq, so eq_en
does not move the plant's ring, and eq_en is checked only for its place in
the sequence. phase_ok comes from the plant's own phase error, since the
transistor phase window is not yet in the front end. The stock OpenROAD
flow and the timing at slow and fast corners are not part of this bench.
