# clockgen

clockgen is the core clock of a many-core accelerator: an integer-N clock
multiplier that turns a 125 MHz reference into 3.75, 4.375 or 5.0 GHz for
the clock spine, on ASAP7 FinFETs at 0.7 V (0.665 to 0.735 V) from -40 to
125 C. It is a pre-layout design on the kit's predictive models, in
hand-written ngspice netlists.

A charge-pump PLL locks a five-stage pseudo-differential ring to N x 125 MHz
(N = 6, 7 or 8), so the loop divides by N only. Five edge detectors and a
pulse combiner turn the ring's ten phases into five pulses per ring cycle,
which gives an output at 5 x N x 125 MHz. Each stage has a delay-variance
voltage converter (DVVC) and an averaging circuit, which trim the stage
delays until the five output periods are equal. The architecture follows
"A Low-N Phase Locked Loop Clock Generator with Delay-Variance Voltage
Converter and Frequency Multiplier" (Young-Shig Choi, 2014).

```
            up/dn            vctrl            ph0..ph9              pulse0..4
 ref --> PFD ----> CP + amp ---+--> ring (5 stages, --------> 5 edge -------> pulse ---> outbuf --> clkout
 fb  -->  |         (icp)      |    band th1..th7,  |        detectors  |      combiner            (200 fF)
          |        bias --> lpf (R, C1, C2)         |                   |
          |                    |    vcoarse ^       |                   |
          |                    +--> coarse_tune     |                   |
          |                     (gm into 16 pF)     |                   |
          |                         veq0..4 ^       |                   v
          |                                 +-- 5 x avg <-- 5 x DVVC <--+
          |                                      phi1..3 <-- phigen <-- fb
          +-------------------- fb <-- div678 (nsel) <-- ph0 (dummies on ph1..ph9)

 control logic (rtl/, on ref): sequencer, band search, lock detector, registers
   -> band th1..th7, icp[3:0] per band, nsel, preset, cp_en, eq_en; <- fb, phase_ok
```

The control logic searches the band, sets the pump code of that band and
enables the equalizer before the pump, then judges lock on a running count
of reference minus fb edges and on the phase window (phase_ok), which sits
beside the PFD. The slow path (coarse_tune) is a weak-inversion
transconductor that integrates vctrl's distance from vmid onto vcoarse
(16 pF, unity gain 1.6 to 4.7 kHz over the corners), so in lock vctrl
returns to vmid and the slow path carries the ring's drift over supply and
temperature. The band search holds vcoarse at vmid through preset, and a
band found at any of 0.70 V and 25 C, 0.665 V and 125 C, or 0.735 V and
-40 C holds at the other two (*Band hold and the slow tuning path*).
The pump's reference is vmid less a device threshold across resistors of
the filter's kind, so Icp rises where the ring's gain per volt falls (hot,
fast, high supply), and the loop bandwidth holds at the corners and at the
crossings of the supply and temperature ranges (*Charge pump, bias and
loop filter*, Bias).

## Results

Every figure below comes from one CI run (`bash .ci/run` with an empty HOME
on a clean clone of commit fa7acec, on this 8-core machine), unless the Run
column names another. "Schematic" means transistors in ngspice, "model"
the phase-domain model fed by block benches at the same corner. Corners are
the specification's with every wire load doubled (cwire = 0.30 fF): tt
(0.7 V, 25 C), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C,
passives -20%). The crossing rows move supply and temperature at a corner's
transistors and passives. The unmet rows are listed with their reasons in
signoff/pending. The run ended SIGNOFF OPEN with 28 of 34 rows met and all
three faults caught.

| Row | Limit | tt | ss | ff | Run | Kind | Status |
|---|---|---|---|---|---|---|---|
| ring_low (lowest ring frequency, MHz) | at most 750 | 350.2 | 227.3 | 609.9 | ring bench | schematic | met |
| ring_high (highest ring frequency, MHz) | at least 1000 | 2070.4 | 1271.1 | 3525.5 | ring bench | schematic | met |
| band_overlap (least overlap of neighbouring bands, %) | at least 10 | 47.6 | 35.1 | 51.5 | ring bench | schematic | met |
| band_overlap_hot (the same at 125 C, 0.665 V / 0.735 V, %) | at least 10 | 32.2 / 30.9 | | 31.6 / 30.5 | ring bench | schematic | met |
| lock_typical, lock_corners (lock error after a 100 ps step, ps) | at most 25 | 10.62 | 12.62 | 9.59 | loop bench, settling run | schematic front end with a behavioural ring and divider on the fast path's gain through the lock point | met |
| short_count_low, short_count_high (fb edges in ten cycles) | exactly 10 | 10 | 10 | 10 | loop bench, ten transistor cycles | schematic | met |
| short_correction (pump charge slope, uA) | at least 1 | 12.41 | 17.36 | 26.27 | loop bench, ten transistor cycles | schematic | met |
| short_held (largest phase error, ps) | at most 25 | 18.91 | 21.85 | 4.14 | loop bench, ten transistor cycles | schematic | met |
| step_agreement (model against settling run, % of the step) | at most 20 | 1.97 | 2.03 | 3.01 | loop bench | model and schematic | met |
| band_hold (least room of a band searched at A, B or C and held at the other two, %) | at least 0 | 3.36 | 11.46 | 2.05 | band-hold bench | schematic | met |
| spread (output period spread, equalizer on, ps) | at most 6 | 6.47 | 6.89 | 4.05 | spread bench, six updates, seed spread-a | schematic | not met |
| spread_stretch (the same, stretch) | at most 3 | 6.47 | 6.89 | 4.05 | spread bench | schematic | not met (stretch) |
| spread_unequalized (equalizer held in reset, ps) | no limit | 9.56 | 7.68 | 8.51 | spread bench | schematic | measured |
| spread_rails (integrators started near a rail, ps) | at most 6 | 9.17 | 8.13 | 6.07 | spread bench | schematic | not met |
| ref_spur (dBc) | at most -35, at ss | -49.91 | no figure | -48.36 | loop bench, ten transistor cycles | schematic | open |
| power (mW) | at most 13, at tt | 5.54 | 4.09 | 8.55 | loop bench, ten transistor cycles | schematic | met |
| duty_low, duty_high (output duty, %) | 42 to 58 | 46.5 to 48.1 | 46.9 to 47.6 | 45.4 to 47.5 | loop bench, ten transistor cycles | schematic | met |
| jitter (10 kHz to 62.5 MHz, rms, ps) | at most 5 | 2.57 | 2.65 | 2.01 | model bench | model | met |
| jitter_cold_low_supply (the same at 0.665 V and -40 C, ps) | at most 5 | 3.42 | 4.16 | | model bench | model | met |
| bandwidth_low, bandwidth_high (over N = 6, 7, 8 at both lock points, MHz) | 2.5 to 6 | 4.00 to 5.60 | 3.27 to 5.21 | 3.90 to 5.63 | model bench | model | met |
| peaking (dB) | at most 2 | 0.95 | 0.84 | 1.32 | model bench | model | met |
| bandwidth and peaking, ff at 0.735 V and 125 C (MHz, dB) | 2.5 to 6, at most 2 | | | 2.59 to 5.44, 1.74 | model bench | model | met |
| bandwidth and peaking, ss at 0.665 V and -40 C (MHz, dB) | 2.5 to 6, at most 2 | | 3.68 to 4.84, 0.79 | | model bench | model | met |
| cold_start (sequencer states and band search included, us) | stretch, at most 8 | 6.54 | 7.07 | 6.44 | model bench | model | met |
| logic_bench (failed checks of 58) | 0 | 0 | | | logic bench (`make logic`) | control logic in Icarus around the model's plant | met |
| logic_reset (output bits unknown after reset) | 0 | 0 | | | logic bench, Icarus reset test | control logic | met |
| flow_routing, flow_setup, flow_hold | | | | | not built | | open |

Three planted faults go with the sign-off configuration: a pin slip on the
band-3 switches of the ring stage, which the ring bench catches through
band_overlap (-17.6% at ss), a stopped control-logic phase check, which
the logic bench catches (one failed check), and an open leg of the pump's
up source, which fails bandwidth_low in the model bench (1.34 to 1.41 MHz).
All three were caught in the recorded CI run.

At the twelve crossings of 0.665 and 0.735 V with -40 and 125 C for tt,
ss and ff (`signoff sim signoff/clockgen.toml model --corner tt,ss,ff --at
temp=-40,125 --at vdd=0.665,0.735` on commit fa7acec, model), the jitter
lies within 1.65 ps (ff, 0.735 V, 125 C) and 4.16 ps (ss, 0.665 V,
-40 C), the bandwidth within 2.59 and 5.69 MHz over N = 6, 7, 8 at both
lock points, and the peaking is at most 1.74 dB (ff, 0.735 V, 125 C). On
the same ring, on a copy of the netlists with code 8 in every band (model
bench outside signoff, ring bench through `signoff sim`), every band
overlapped its neighbour by 30% or more and the ring reached below
750 MHz and above 1.0 GHz at every crossing. The filter's resistor and
the pump give most of the jitter cold at the low supply, where the ring's
gain per volt is greatest; the failure note "Loop: the filter's noise cold
at the low supply" gives the figures before and after R was halved.

The slow path is held by preset during the band search, so the equalizer
held off in CTRL leaks nothing from vctrl. The band-hold bench searches
at A (0.70 V, 25 C), B (0.665 V, 125 C) and C (0.735 V, -40 C) and holds
the band at the other two for N = 6, 7 and 8; the least room comes from a
search at C held at B at every corner. With the former low-pass slow path
the same searches left 3.24, -2.08 and -3.17% (failure note "Ring: a band
searched cold does not hold hot"). The pump current spread 0.88 to 1.05
times nominal over ten mismatch seeds at every corner on the former pump
reference (`make pump-seeds`, schematic); the seeds have not been run on
the followers (signoff/pending, pump_seeds).

The ten transistor cycles start after an open-loop pre-run of the
oscillator core, 12 equalizer updates long, from the lock point that the
slow path settles to: vctrl at vmid plus the transconductor's rest offset
and vcoarse where both gains take the ring to the target (*Simulation
runs*). The phase window sits beside the PFD in these runs and flagged no
cycle at any corner. Row short_held is met at every corner (21.85 ps at
ss, against 49.98 ps on the former ring), but ref_spur has no figure at ss,
because the equalizer still moves at the end of the pre-run: a veq moved
1.40, 0.62 and 2.82 mV over its last update (tt, ss, ff), against 0.2 mV,
and the ten cycles at ss run at 39.9865 times Fref. Its update moves veq
only about a tenth of the way to its hold mean, so its slowest mode
contracts by some 0.9 an update (design review R4-1). The spread rows fail
for the same reason and for the DVVCs' own offsets under mismatch. A rebuilt equalizer, with holds
sampled straight onto veq and a DVVC whose integrator pair and loads are
one-fin units, met its block targets on commit 6cd023a: a slowest mode of
0.51 to 0.56 an update at every corner (model, from the measured update,
sensitivities and DVVC gains), DVVC offsets within 1.22 to 1.82 ps, a reset
within 1.9 mV of vmid, and a settled spread of 1.42 ps at tt (1.58 ps from
the rails). Its core has 1,669 devices against 489, and its spread bench
took 7,212 s of CPU at tt against 1,151 s for the product's in the CI run
of 7ee1cd7, which CI cannot carry, so it was not adopted (failure
note "Equalizer: a rebuilt equalizer settled fast but did not hold its
common mode", signoff/pending).

The whole transistor loop over 64 reference cycles at tt (`make loop-full
CORNER=tt` on commit 234c58a, on the former ring and pump reference, not
run again since, after the same 12-update pre-run as the loop
bench, run beside the CI run above and other simulations) took 6,183 s of
CPU and 515 s more for its pre-run. It locks: after the 100 ps step its
phase error crosses zero at cycle 10, undershoots to -26.1 ps at cycle 19
and ends at -14.2 ps, so its lock error over the last 16 cycles is
14.74 ps, against 13.19 ps for the loop bench's behavioural settling run
from the same start. With the settling run's static offset of -8.9 ps
taken off, the undershoot is -17.2 ps and the end -5.3 ps, where the
model started at the settled point gives -10.3 and -5.1 ps (model
document, *Phase-step response*). Power 4.94 mW, duty 47.1 to 48.4%, spur
-49.0 dBc, no cycle flagged by the phase window. The earlier run that
started with vcoarse at vmid sat at -42.9 ps (failure note "Loop: the
whole transistor loop locks with a -43 ps phase offset").

The loop at tt in the recorded CI run of fa7acec (`clockgen.plots.lock` on
the loop bench's tt folder): the settling run with its 100 ps step and the ten
transistor cycles, which start from the pre-run.

![Lock at tt](doc/lock_tt.png)

The ring's tuning curves at tt, from the first loop's ring, before the
slow tuning path, the wider vctrl pair and the 21% band step (`make plots`
of the first loop, schematic):

![Ring tuning at tt](doc/tuning_tt.png)

The phase noise by source at tt (`python3 -m clockgen.modelbench --plot
tests/cases/model_params_tt.json doc/phase_noise.png`, model, from the
parameters that `make model-params` wrote for this design):

![Phase noise at tt](doc/phase_noise.png)

## CI time

The recorded CI run (commit fa7acec, clean clone, empty HOME, nothing else
on the machine) took 40 min 29 s of wall time and 15,577 s (260 min) of
CPU on this 8-core machine, against the 30 minutes it should take and the
30 min 12 s and 11,003 s of the run of d321a3f: the specification check
took 33.8 minutes and the three faults 6.6 (394 s). signoff starts each
bench and corner as a job of its own, eight at once, in the order of the
rows, and every job's ngspice runs share the pool's eight slots, served by
class (*Simulation runs*). The crossing rows add four ring jobs and three
model jobs, which start once the first jobs end.

| Bench | Limit (min) | Started after (min), tt / ss / ff | Took (min), tt / ss / ff | CPU of its ngspice runs (s), tt / ss / ff |
|---|---|---|---|---|
| ring | 30 | 0.0 / 0.0 / 0.0 | 1.5 / 1.1 / 1.9 | 137 / 154 / 132 |
| ring at 125 C, 0.665 V and 0.735 V | 30 | 22.7, 23.7 / no run / 23.8, 24.3 | 1.5, 1.7 / no run / 2.1, 2.1 | |
| loop | 45 | 0.0 / 0.0 / 0.0 | 26.2 / 22.3 / 29.0 | pre-run 408 / 384 / 468, short run 1097 / 879 / 1195 |
| model | 45 | 4.1 / 4.2 / 21.8 | 22.2 / 24.2 / 9.7 | 367 / 347 / 376 (block runs) |
| model, tt and ss at -40 C and 0.665 V, ff at 125 C and 0.735 V | 45 | 26.0 / 26.2 / 25.5 | 5.9 / 7.4 / 8.3 | 564 / 535 / 475 (block runs) |
| band_hold | 20 | 0.0 / 0.0 / 1.1 | 3.8 / 4.2 / 3.1 | |
| spread | 45 | 1.5 / 1.9 / 3.8 | 20.3 / 21.9 / 19.9 | 1399 / 1281 / 1564 |
| logic | 3 | 22.3 | 0.4 | |

The times are read from the first and last files that each bench wrote in
its folder, the CPU from the pool's usage record of every ngspice run
(the spread bench's own cpu.json, the model bench's printed block runs,
the loop bench's printed runs). Most of the growth is the machine, not the
design: run after CI, four benches at once and nothing else on the
machine, the loop bench at tt of commit a0eb075 (before the filter change) took 1067 s of CPU for its
short run and that of fa7acec 1077 s, and the spread bench at tt 1293 and
1372 s, against 703 and 992 s for the same benches in the run of d321a3f.
The tt model job at -40 C and 0.665 V is new with the row
jitter_cold_low_supply. The loop bench at ff took 29.0 and at tt 26.2 of
their 45 minutes, over half of the limit, and the wall time is 10.5
minutes over its aim; both are listed in signoff/pending (ci_time).

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
Python 3.11 with the packages in requirements.txt (NumPy, SciPy, cocotb,
pytest, Matplotlib), Icarus Verilog for the logic bench, and `signoff`, the
sign-off tool that the project relies on. `.ci/run` installs Icarus with
apt where it is missing, then runs `make test`:

    make lock     # the loop bench at tt: tuning, settling run and transistor run, with its figures
    make test     # the pytest cases, then signoff run on the configuration (CI runs this)

`signoff run signoff/clockgen.toml` ends with one verdict line, and only
SIGNOFF PASS is signed off. Until every row is built and met the verdict is
SIGNOFF OPEN, and signoff/pending, which `make test` prints first, lists
everything that is still open with its figure and reason.

Every ngspice run goes through one pool of slots, one a core on the
machine (*Simulation runs*), so the benches of all three corners share the
cores without crowding them. `CLOCKGEN_SLOTS` sets another count.

Other targets:

| Target | Runs |
|---|---|
| `make ring CORNER=ss` | the ring bench at one corner |
| `make loop CORNER=ff` | the loop bench at one corner; `N=6` or `N=7` runs another divide ratio outside sign-off |
| `make model CORNER=ss` | the model bench at one corner |
| `make model-params` | the model bench at every corner, writing tests/cases/model_params_*.json |
| `make crossings` | the ring and model benches at every crossing of 0.665 and 0.735 V with -40 and 125 C, for tt, ss and ff |
| `make logic` | the control logic's reset test and cocotb bench |
| `make band-hold CORNER=tt` | the band-hold bench at one corner |
| `make band-hold-gains CORNER=tt` | the slow path's transconductance, output conductance, rest offset and hold settling |
| `make preset-check` | the model's preset path against its measured switches |
| `make spread CORNER=tt` | the spread bench with mismatch at one corner |
| `make spread-long`, `make spread-dvvc` | the spread bench's 40-update run, and the DVVC offsets under mismatch |
| `make pump-seeds CORNER=tt` | the pump current over ten named mismatch seeds |
| `make equalizer`, `make equalizer-rails`, `make equalizer-enable` | the equalizer bench, its rail starts, and the reset and enable |
| `make chgtol` | the loop's transistor runs at chgtol 1e-19 and 1e-17 |
| `make prerun-step CORNER=tt` | the pre-run at its own step and tolerance, at the fine tolerance, and as the whole deck |
| `make settle-step CORNER=tt` | the behavioural settling run at four largest steps beside its own |
| `make loop-open CORNER=tt` | the pre-run's open loop over 24 equalizer updates |
| `make loop-full` | the whole transistor loop for 64 reference cycles, with its CPU time |
| `make bench B=phase_window CORNER=tt` | any block bench in benches/ |
| `make plots` | the PNG plots in doc/ |

## Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the levels ring, mult, equalizer and clockgen |
| benches/ | ngspice benches, one a block |
| rtl/ | the control logic in SystemVerilog, one module a file |
| clockgen/ | the bench scripts (ring, loop, model, band hold, spread, logic, pump seeds), the phase-domain model, the run pool and measurement code |
| tests/ | pytest cases, the logic's tests in tests/logic/, inputs and planted faults in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block ports, design notes, the review's findings and design failures |
