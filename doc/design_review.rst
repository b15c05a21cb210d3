Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases by hand and reported ten faults, DR1 to
DR10, and a second reading of the plan added R2-1. Each fix is in the
design. The last column names the test or run that covers the finding, or
the part of the work it still waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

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
     - R = 12 kOhm, C1 = 40 pF, C2 = 1.5 pF and Icp = 22 uA, in ``lpf`` and
       ``cp``.
     - Not built yet: the model rows peaking, bandwidth_low and
       bandwidth_high wait for the phase-domain model.
   * - DR2
     - Bands sized on the tt window have no margin. At ss the window is
       0.265 V wide, a band spans 10.6% against a 10.8% step, and band 0
       tops out under 1.0 GHz.
     - blocker
     - Bands sized on the ss window: each spans at least 16% at tt and 14%
       at ss, stepping 11.5%.
     - Ring bench rows ring_low, ring_high and band_overlap at every corner.
   * - DR3
     - A binary-weighted load bank steps the fast bands by up to 15%, and
       875 MHz falls in the gap between bands 0 and 1 at ss.
     - blocker
     - Seven thermometer loads, each adding 11.5% to the load before it.
     - Ring bench row band_overlap.
   * - DR4
     - A loop run started from vmid cannot settle in 64 cycles. A start
       2 mV off the locked vctrl still shows 45 ps after 48 cycles.
     - blocker
     - The loop bench starts both filter nodes from the locked state that a
       behavioural run fitted to the corner's tuning curve finds, with a
       100 ps phase error.
     - Loop bench rows lock_typical and lock_corners.
   * - DR5
     - The whole transistor loop takes about 40 minutes a corner, over the
       30 minutes one run may take.
     - blocker
     - The CPU time of the loop run is measured at tt with a 4 ps step.
       Over 30 minutes, the loop bench uses the specification's two runs.
     - ``make loop-full``, recorded in the README.
   * - DR6
     - A binary band search never counts band 0 or band 7, and a 3-count
       cal_fail threshold can fail a covered target.
     - blocker
     - The search also counts the neighbours of its result and flags
       cal_fail only above 5 counts of 64.
     - Not built yet: waits for the control logic and its bench.
   * - DR7
     - A count-window lock detector reads a loop that slips one cycle in
       357 as locked.
     - major
     - A running count of reference minus fb edges, never cleared while the
       pump runs.
     - Not built yet: waits for the control logic and its bench.
   * - DR8
     - If one share phase joins all ten equalizer capacitors, every veq
       settles to the same mean and nothing is corrected.
     - blocker
     - Two hold capacitors per DVVC, each shared only with its own
       averaging circuit, in five separate groups of three.
     - Equalizer bench (``make equalizer``).
   * - DR9
     - A leak to a bias turns an offset common to the DVVCs into ring
       frequency, up to 10% at a gain of 20.
     - major
     - A common-mode loop holds the mean of veq[4:0] at veq0.
     - Equalizer bench, ring frequency with the equalizer on and off.
   * - DR10
     - A ring of 0.8 to 1.4 mW gives 2.8 to 3.75 ps of thermal jitter at tt
       and up to 6.8 ps at ss.
     - major
     - Ring budget of 3 to 4 mW and large tuning devices.
     - Not built yet: the jitter row waits for the phase-domain model.
