Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases by hand and reported ten faults, DR1 to
DR10. A second reading of the plan added R2-1 to R2-3, and the review of
the first loop to lock on transistors added R3-1 to R3-5, and the review
of the control logic, the model and every corner added R4-1 to R4-7. A
run of the ring and model benches at the crossings of the supply and
temperature ranges added X1. Each row gives
the failing case, its severity, the fix and the test or run that covers it,
or the part of the work that it still waits for. Figures named "CI" come
from the sign-off run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The first filter (40 uA, 8 kOhm, 25 pF, 2 pF) peaks 2.1 dB at tt and
       2.7 dB at ff, where R x C1 is 0.64 of nominal. With Kv/f 25% low, ff
       reaches 3.1 dB.
     - blocker
     - A damped filter in ``lpf``, now R = 6 kOhm, C1 = 80 pF and C2 = 3 pF
       (R halved for its noise, X2), with the pump's current set
       per band to the ring's Kv.
     - Model bench rows peaking, bandwidth_low and bandwidth_high at every
       corner (CI). Peaking stays under 1.4 dB and the bandwidth within
       3.7 to 4.8 MHz over N = 6, 7 and 8, with the pump code set per band
       (R3-2).
   * - DR2
     - Bands sized on the tt window have no margin. At ss the window is
       0.265 V wide, a band spans 10.6% against a 10.8% step, and band 0
       tops out under 1.0 GHz.
     - blocker
     - Bands are sized on the ss window and on the ring's measured corner
       spread: each band spans about 31% at tt and 25% at ss.
     - Ring bench rows ring_low, ring_high and band_overlap at every corner
       (see the README's results).
   * - DR3
     - A binary-weighted load bank steps the fast bands by up to 15%, and
       875 MHz falls in the gap between bands 0 and 1 at ss.
     - blocker
     - Seven thermometer loads on ``th1`` to ``th7``. Each adds 19% to the
       load before it, not 11.5%, because the ring moves by 0.58 to 1.71
       times its tt frequency over the corners.
     - Ring bench row band_overlap: 31.6% at tt.
   * - DR4
     - A loop run started from vmid cannot settle in 64 cycles. A start
       2 mV off the locked vctrl still shows 45 ps after 48 cycles.
     - blocker
     - The loop bench measures the ring's tuning curve at the corner,
       refines it to within 1 mV of lock and starts both filter nodes from
       the locked state of a behavioural run fitted to it.
     - Loop bench rows lock_typical and lock_corners.
   * - DR5
     - The whole transistor loop takes about 40 minutes a corner, over the
       30 minutes one run may take.
     - blocker
     - The CPU time of the full loop run was measured at tt with a 4 ps
       step: 4436 s, so the loop bench uses the specification's two runs.
     - ``make loop-full``, recorded in the README. The same run ends with a
       lock error of 47.9 ps, because the equalizer's enable disturbs the
       loop (DR9), so it does not yet stand in for the two runs. It was not
       run again in this round (R3-1).
   * - DR6
     - A binary band search never counts band 0 or band 7, and a 3-count
       cal_fail threshold can fail a covered target.
     - blocker
     - The search counts the neighbours of its result. With 19% steps half
       a step is about 6 counts of 64, so cal_fail needs a threshold of at
       least 7.
     - Logic bench (``make logic``): each corner at N = 6, 7 and 8 takes
       the nearest band, ss at N = 8 takes band 0, ff at N = 6 takes
       band 7, and a ring too slow for every band or a target between two
       bands ends in cal_fail with preset held. All checks pass.
   * - DR7
     - A count-window lock detector reads a loop that slips one cycle in
       357 as locked.
     - major
     - A running count of reference minus fb edges, never cleared while the
       pump runs.
     - Logic bench case railed_never_locked: fb slipping one cycle in 357
       is never declared locked. The planted fault that drops the phase
       condition makes it miss.
   * - DR8
     - If one share phase joins all ten equalizer capacitors, every veq
       settles to the same mean and nothing is corrected.
     - blocker
     - Two hold capacitors per DVVC, each shared only with its own
       averaging circuit, in five separate groups of three.
     - Equalizer bench: with one stage slowed by 200 fF on ``ph3``, the
       peak-to-peak of the five periods falls from 3.84 ps to 0.88 ps
       after 64 updates at tt (6.49 to 1.65 ps at ss, 2.29 to 0.15 ps at
       ff). A 2 ps late pulse moves the five veq apart (avg block bench).
       Under 10 mV threshold offsets (spread bench, seed spread-a) the
       DVVCs' own offsets hold the spread over the limit, so row spread is
       open (see *Period spread with mismatch*).
   * - DR9
     - A leak to a bias turns an offset common to the DVVCs into ring
       frequency, up to 10% at a gain of 20.
     - major
     - A common-mode loop returns trim into the y integrator of every
       DVVC. It holds the mean of veq[4:0] at vmid at DC and senses the
       DVVC outputs near its crossover. During reset every level is tied to
       vmid, so the holds and veq rest there before the enable.
     - Equalizer bench: the ring moves by -0.27% when the equalizer comes
       on at tt (+0.07% at ss, -0.54% at ff), and the mean of veq settles
       -0.5 mV, +1.1 mV and -4.5 mV from vmid. The enable's step is
       covered under R3-1.
   * - DR10
     - A ring of 0.8 to 1.4 mW gives 2.8 to 3.75 ps of thermal jitter at tt
       and up to 6.8 ps at ss.
     - major
     - The ring draws about 4 mW at tt and has two-gate tuning devices of
       120 fins.
     - Model bench row jitter at every corner (CI), from .noise at the
       bias points and the ring's impulse sensitivity function. The ring's
       share at tt is about 0.6 ps of the 2.5 ps total; the pump and the
       filter resistor set the rest (*Phase-domain model*).
   * - R2-1
     - A typical die searched at 0.70 V and 25 C with the target between
       two bands sits half a step from the band centre. If the supply falls
       to 0.665 V and the die heats to 125 C, vctrl leaves its window and
       lock is lost.
     - blocker
     - A slow second tuning path: a coarse tail pair in each ring stage,
       driven from vctrl through a 4 MOhm and 16 pF low-pass (corner near
       2.5 kHz) and held at vmid while the band is searched.
     - Band-hold bench row band_hold at every corner (CI). Before the slow
       path the least room was -3.1% at tt, -2.6% at ss and -1.8% at ff.
   * - R2-2
     - With vctrl railed and fb slipping one cycle in 357, the running
       count moves by at most 1 in 128 cycles, so lock is declared at the
       wrong frequency. The loss that follows restarts the search, which
       finds the same band and declares lock again, so locked toggles and
       the second-loss rule never sets cal_fail.
     - blocker
     - The control logic must also hold the fb-to-ref phase within 1 ns
       for the 128 cycles before it declares lock, and it clears its count
       of losses only after lock has held for 1024 cycles.
     - Logic bench: the railed case is never locked and ends in cal_fail
       after two searches (a lock attempt times out after 2048 cycles as a
       loss), a loss 1100 cycles into lock relocks, and a loss 200 cycles
       into lock ends in cal_fail. The phase window behind phase_ok flags
       pulses over 0.998 ns at tt, 1.067 ns at ss and 0.947 ns at ff
       (``make bench B=phase_window``); it is not yet instanced in the
       front end, which is listed.
   * - R2-3
     - If the common-mode loop held only veq, a 0.1 ps offset shared by
       the five DVVCs would ramp their integrators together and rail them
       after some 800 updates, and the spread would return.
     - major
     - Already in the design: trim enters the y integrator of every DVVC
       equally, so the loop holds the integrators' mean as well as veq.
     - Equalizer bench with every DVVC integrator started at 0.1 V and at
       0.6 V just after the enable (``make equalizer-rails``, tt): the mean
       of the five integrators is back within 5 mV of its final value after
       16 updates from 0.1 V and 49 updates from 0.6 V, trim ends at its
       normal value, and the period error after 64 updates is 0.88 ps and
       1.03 ps, against 0.88 ps from the normal start. The spread bench
       repeats the case with mismatch as row spread_rails at every corner
       (CI), six updates from each rail. The reset of the R3-1 fix keeps
       trim's path into every integrator.

   * - R3-1
     - The ten transistor cycles started in lock are not in lock. At tt
       their phase error runs from 0 to -284 ps while vctrl falls 7 mV,
       and the 64-cycle run ends at 47.9 ps. The DVVC reset paths load
       vmid, so vmid, the veq mean and Icp step when eq_en rises.
     - blocker
     - The reset joins the five DVVC integrators on a bus under the running
       common-mode loop, holds the windows closed and takes its divider to
       the rails, so it no longer loads vmid (failure note *Equalizer: the
       reset loaded vmid and the enable stepped the veq mean*). The loop
       bench starts the ten cycles from an open-loop pre-run of the whole
       deck, three equalizer updates long, with vctrl, n1 and vcoarse at
       the lock that the loop holds once the slow path has settled, moved
       together to the target, and every transient starts from held nodes
       instead of ``uic``, whose start of the models' internal nodes at
       0 V kicked vctrl by 1.2 mV (*Simulation runs*). The -43 ps that
       ``make loop-full`` held at tt was the loop tracking the slow path's
       hand-over from a start with vcoarse at vmid (failure note *Loop: the
       whole transistor loop locks with a -43 ps phase offset*).
     - Enable bench (``make equalizer-enable``): vmid steps under 0.001 mV
       at every corner. Row short_held at every corner (CI) is met at ff
       only (37.0, 144.3 and 24.8 ps): with the ring running, the mean of
       veq[4:0] steps at the enable (-8.2 mV at ss, ``make loop-open``) and
       comes back by about a ninth an update, so the equalizer is still
       settling when the ten cycles start (failure note *Loop: the ten
       cycles started in lock drift after the equalizer fix*, which also
       records a start-up gear that was tried and taken out). Listed.
       ``make loop-full`` at tt is recorded in the README.
   * - R3-2
     - Threshold offsets move the pump current from 0.41 to 1.58 times
       nominal, which puts the bandwidth at 1.9 to 8.0 MHz, and ff sits
       over 6 MHz even without mismatch.
     - major
     - Two mirrors of unit cells, each degenerated by resistors of the
       filter's kind, and a pump code for each band (6, 7, 8, 6, 7, 6, 6
       and 7 for bands 0 to 7) in the logic's ICP registers.
     - ``make pump-seeds``: 0.88 to 1.05 times nominal over ten seeds at
       every corner. Model bench rows bandwidth_low, bandwidth_high and
       peaking at every corner (CI), with the pump measured at each lock
       point with its band's code.
   * - R3-3
     - R2-1 stays open: a band chosen at 0.70 V and 25 C leaves too little
       room at the supply and temperature extremes.
     - blocker
     - The slow tuning path of R2-1. Its doublet lies at 1.7 to 13.4 kHz
       and costs 0.09 to 0.15 degrees of phase margin, and the fast-path
       Kv at lock is within 1% of the former ring (*Band hold and the slow
       tuning path*).
     - Row band_hold at every corner (CI).
   * - R3-4
     - The settling run shows a static PFD offset of -7.9 ps at tt, and the
       spur at ss was never measured.
     - major
     - Measured apart at tt: the PFD's asymmetry gives about 1.1 ps, the
       pump's mismatch under 0.01 ps and leakage under 0.06 ps. The rest is
       most likely the start of the settling run, whose window still holds
       the filter zero's tail (*Charge pump, bias and loop filter*). A
       static offset costs -91 dBc per ps at ss.
     - Row ref_spur at ss waits for steady transistor cycles (R3-1) and is
       listed.
   * - R3-5
     - CI failed its time on a clean clone: the ring bench and the loop
       bench passed their limits, and CI took 164 minutes of CPU and 45 of
       wall time.
     - blocker
     - Every ngspice run goes through a machine-wide pool of one slot a
       core, with three slots kept for the loop bench's pre-runs and short
       runs. Ring points and loop tuning points run side by side from an
       oscillating start, the ring carries working copies of its loads, and
       the short run starts where its pre-run ended (*Simulation runs*).
     - CI's CPU and wall time, and each bench's time, recorded in the
       README. Not met: two tuning points, the settling runs at 8 ps and a
       pool that serves its waiters by class cut CI's CPU from 15,355 s to
       10,232 to 12,103 s, but CI took 28.8, 39.1 and 33.0 minutes in three
       whole runs of the same design, and in the recorded one the loop
       bench took 25.7 minutes, over half of its 45. The model and spread
       benches keep limits raised to 45 minutes (README, CI time).

   * - R4-1
     - The equalizer cannot settle fast whatever its gain: each update moves
       veq only alpha x beta, about 0.1, of the way to the hold mean, so its
       slowest mode contracts by no better than 0.904 an update.
     - blocker
     - Not fixed in the product. A rebuild that samples three DVVC levels
       straight onto holds several times veq's capacitance reached
       alpha x beta 0.838, 0.838 and 0.832 (``benches/avg.sp``, commit
       84e0adb). With its DVVC's gain set by 12.5 fF integrating
       capacitors (commit 6cd023a) the slowest mode contracts by 0.513,
       0.517 and 0.557 an update at the measured gains of 11.27, 6.08 and
       17.55 mV/ps/update (tt, ss, ff, model), and its spread bench at tt
       settled to 1.42 ps within about eight updates, the model's spread
       update by update beside it. It was not adopted: its DVVC takes the
       core from 489 to 1,669 devices, and the spread bench at tt took
       7,212 s of CPU against 1,151 s for the product's in the CI run of
       7ee1cd7 (failure note *Equalizer: a rebuilt equalizer settled
       fast but did not hold its common mode*, Later runs).
     - Listed in signoff/pending (eq_update). The model's sampled update
       and its tests hold the bound sqrt(1 - alpha beta) (model document,
       *Equalizer*).
   * - R4-2
     - Under the fixed seed the five DVVC offsets spread by 9.5, 15.9 and
       8.9 ps, mostly from the single-device integrator amplifiers, so the
       settled spread fails at ss.
     - blocker
     - Not fixed in the product. The rebuilt DVVC (one window latch for
       both windows, the source and sink steered through one fully
       differential integrator, its input pair and loads of one-fin units)
       spread the offsets by 1.82, 2.94 and 1.97 ps with 16 units a side
       (commit 716418c) and by 1.22, 1.82 and 1.39 ps with 32 and its
       output common mode held at vmid (``make spread-dvvc``, commit
       6cd023a), but went with the rebuild above, whose CPU CI cannot
       carry. The next design chops one single-device amplifier on
       alternate updates instead.
     - Listed in signoff/pending (dvvc_offset), with the miss of the
       product's DVVCs.
   * - R4-3
     - The ten transistor cycles started three updates after the
       equalizer's enable, a state the product never reaches, since
       EQUALIZE runs 64 updates before the pump starts.
     - blocker
     - The pre-run is sized in equalizer updates (12) and starts at the
       slow path's lock point, measured from the transconductor's rest,
       gain and output conductance. The loop bench prints the largest move
       of any veq over the pre-run's last update and warns above 0.2 mV,
       and the ten cycles start where the pre-run ends. The phase window
       sits in the front end, so phase_ok comes from transistors, and the
       bench takes N = 6, 7 and 8 and a pre-run that lands outside its
       prediction (*Simulation runs*, Divide ratio).
     - Row short_held (CI of 234c58a): 19.98 ps (tt) and 6.78 ps (ff) met,
       49.98 ps (ss) not met, with veq still moving 0.56 to 2.06 mV an
       update at the pre-run's end, because the equalizer of R4-1 is still
       slow. Row ref_spur: -49.66 dBc (tt) and -46.48 dBc (ff), no figure
       at ss. Both listed. ``make loop-full`` at tt is recorded in the
       README.
   * - R4-4
     - A band chosen at a cold start does not hold when the die heats. At
       ff and N = 7 a search at 0.735 V and -40 C picks band 7, which
       reaches only 848 MHz at 0.665 V and 125 C (-3.1%).
     - major
     - ``coarse_tune`` is an integrating weak-inversion transconductor into
       16 pF that returns vctrl to vmid (unity gain 1.6 to 4.7 kHz, far
       below the 330 kHz filter zero), so the slow path carries the ring's
       drift over supply and temperature and the fast path stays near vmid.
       Failure note *Ring: a band searched cold did not hold hot*.
     - Row band_hold at every corner, with searches at A (0.70 V, 25 C),
       B (0.665 V, 125 C) and C (0.735 V, -40 C), each held at the other
       two, for N = 6, 7 and 8: margin_pct 9.68 (tt), 4.51 (ss) and 2.57
       (ff), from a search at C held at B (``signoff sim
       signoff/clockgen.toml band_hold`` at each corner, commit 2ca5b1d,
       schematic). The band search moves the band only in SEARCH, and the
       logic bench's lock cases hold lock with no loss at every corner and
       N (``make logic``).
   * - R4-5
     - A short reset in operation took the 16-cycle preset, so the first
       count after a reset with vctrl at a rail could be several counts
       off, and the band reset to band 0, the fastest.
     - major
     - Every reset sets vctrl_released, so it takes the long preset wait
       (256 cycles), and the band register resets to band 4, the search's
       first band. The logic bench's plant now brings vctrl to vmid through
       vmid's 3 kOhm and the preset switch into C1.
     - Logic bench cases band_reset_first and reset_in_lock at tt, ss and
       ff with vctrl, n1 and vcoarse at the high rail and at ss at the low
       one: the first counts come within +0.053, +0.202, +0.002 and -0.141
       of the settled ones, against a third of a count (``make logic``,
       58 checks, no failure).
   * - R4-6
     - The model had no slow tuning path, took bandwidth only at the
       hand-over point, held the equalizer as a single pole and skipped
       PRESET and EQUALIZE in its cold start.
     - major
     - The model carries the slow path as g/(s + p) from the transconductor's
       measured gain and output conductance, the preset path through the
       measured switches, the equalizer's sampled update, and the
       sequencer's states in its cold start. Bandwidth and peaking are
       computed at the hand-over and the settled lock points, and each row
       takes the worse.
     - Model bench rows bandwidth_low, bandwidth_high, peaking and
       coldstart at every corner (CI). Compared with the recorded
       transistor run started with vcoarse at vmid, the model's hand-over
       start reaches -34.1 to -41.7 ps over cycles 44 to 63 against -42.4
       to -42.9 ps, but its transient differs by 41% of the step at cycle
       22 (model document, *Phase-step response*). That run started on an
       equalizer still settling, which the model does not hold, so the
       comparison stays partial.
       ``make loop-full`` at tt from the settled start (README) ends at
       -5.3 ps with its static offset taken off, against -5.1 ps from the
       model, and undershoots to -17.2 ps against -10.3 ps.
   * - R4-7
     - With the equalizer off in CTRL, the slow path's hold (driven by
       eq_en) tied vcoarse to vmid while the loop ran, so its 4 MOhm leaked
       from vctrl.
     - minor
     - The slow path is held by preset, the band search, through one
       8-fin device, and eq_en no longer reaches ``coarse_tune``.
     - Row band_hold (CI): its runs hold every veq at vmid, which is also
       the equalizer-off case. The hold settles within 1.05 us
       (``make band-hold-gains``, band hold document).
   * - X1
     - Hot, a band spans 21% against a 19% step (overlap 4.05%); bandwidth
       runs 1.61 to 7.76 MHz over the crossings.
     - major
     - vctrl pair 220 fins, 21% steps, Icp from followers on vmid.
     - Row band_overlap_hot and the crossing model rows (CI).
   * - X2
     - Cold at 0.665 V the model's jitter reached 6.08 ps (ss), mostly R1's
       noise and the pump's.
     - major
     - R halved; C1, C2 and the pump current doubled; vmid a 3 kOhm source.
     - Row jitter_cold_low_supply (CI).

Changes made during design
--------------------------

The changes below were made while the first loop was designed and were
read in the review of the first loop:

* The ring's bands step 19% and span about 31% (DR2, DR3).
* Each ring stage takes veq through 20 kOhm into 100 fF, because the tail's
  kickback rippled veq by 33 mV and slowed the ring by 2%.
* ``cp_amp`` trims the down source until the idle branch equals vctrl, so
  it also removes the pump's up/down mismatch.
* Averaging circuit n takes the DVVCs of the periods that contain stage
  n+1, and DVVC j compares period j with period j+3. The plan's wiring
  (stage n, period j+1) oscillated with the measured veq sensitivity.
* The divider's dummy is a working copy of its input inverter, because
  tied-off devices left the operating point singular.
* The common-mode loop senses veq at DC and the DVVC outputs near its
  crossover.

These came with the fixes of R3-1 to R3-3 and have not been read by a
review yet:

* The equalizer's reset joins the DVVC integrators instead of tying each
  output to vmid (R3-1).
* The pump is built from degenerated unit cells, the bias sinks its
  currents, and each band has its own pump code (R3-2).
* Each ring stage has a coarse tail pair on a slow path from vctrl, and its
  vctrl pair has 120 fins in place of 135 (R3-3).
* The control logic moves band[2:0] from STATUS to a BAND register at 0x2,
  takes a phase_ok input from the phase window, and counts a lock attempt
  that gets nowhere in 2048 cycles as a loss.

These came with the fixes of R4-3 to R4-7 and have not been read by a
review yet:

* ``coarse_tune`` is an integrating weak-inversion transconductor into
  16 pF, held at vmid by preset through one 8-fin device (R4-4, R4-7).
* Every reset takes the 256-cycle preset wait, and the band resets to
  band 4 (R4-5).
* The phase window is instanced in ``clockgen_front`` beside the PFD, and
  the loop bench's pre-run runs 12 equalizer updates from the slow path's
  lock point (R4-3).
