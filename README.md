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
          |                     (4 MOhm, 16 pF)     |                   |
          |                         veq0..4 ^       |                   v
          |                                 +-- 5 x avg <-- 5 x DVVC <--+
          |                                      phi1..3 <-- phigen <-- fb
          +-------------------- fb <-- div678 (nsel) <-- ph0 (dummies on ph1..ph9)

 control logic (rtl/, on ref): sequencer, band search, lock detector, registers
   -> band th1..th7, icp[3:0] per band, nsel, preset, cp_en, eq_en; <- fb, phase_ok
```

The control logic searches the band, sets the pump code of that band and
enables the equalizer before the pump, then judges lock on a running count
of reference minus fb edges and on the phase window (phase_ok). The slow
path (coarse_tune) follows vctrl with a corner near 2.5 kHz, so that a band
chosen at start-up holds over supply and temperature. The phase window is
designed and benched on its own and is not yet instanced in the front end
(signoff/pending).

## Results

Every figure below comes from one CI run (`bash .ci/run` with an empty HOME
on a clean clone of commit ca4f3db, on this 8-core machine), unless the
Run column names another. "Schematic" means transistors in ngspice,
"model" the phase-domain model fed by block benches at the same corner.
Corners are the specification's with every wire load doubled (cwire =
0.30 fF): tt (0.7 V, 25 C), ss (0.665 V, 125 C, passives +20%) and ff
(0.735 V, -40 C, passives -20%). The unmet rows are listed with their
reasons in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Kind | Status |
|---|---|---|---|---|---|---|---|
| ring_low (lowest ring frequency, MHz) | at most 750 | 395.4 | 249.3 | 700.1 | ring bench | schematic | met |
| ring_high (highest ring frequency, MHz) | at least 1000 | 1820.8 | 1105.6 | 3161.0 | ring bench | schematic | met |
| band_overlap (least overlap of neighbouring bands, %) | at least 10 | 31.6 | 13.6 | 36.5 | ring bench | schematic | met |
| lock_typical, lock_corners (lock error after a 100 ps step, ps) | at most 25 | 14.2 | 14.4 | 11.4 | loop bench, settling run | schematic front end with a behavioural ring and divider fitted to the tuning runs, at the lock that vcoarse settles to | met |
| short_count_low, short_count_high (fb edges in ten cycles) | exactly 10 | 10 | 10 | 10 | loop bench, ten transistor cycles | schematic | met |
| short_correction (pump charge slope, uA) | at least 1 | 11.85 | 10.57 | 11.55 | loop bench, ten transistor cycles | schematic | met |
| short_held (largest phase error, ps) | at most 25 | 37.0 | 144.3 | 24.8 | loop bench, ten transistor cycles | schematic | not met |
| step_agreement (model against settling run, % of the step) | at most 20 | 2.13 | 2.10 | 2.95 | loop bench | model and schematic | met |
| band_hold (least room of a band held over supply and temperature, %) | at least 0 | 7.13 | 9.85 | 5.52 | band-hold bench | schematic | met |
| spread (output period spread, equalizer on, ps) | at most 6 | 6.28 | 8.37 | 3.52 | spread bench, six updates, seed spread-a | schematic | not met |
| spread_unequalized (equalizer held in reset, ps) | stretch, no limit | 9.84 | 10.29 | 10.45 | spread bench | schematic | measured |
| spread_rails (integrators started near a rail, ps) | at most 6 | 9.46 | 11.17 | 6.60 | spread bench | schematic | not met |
| ref_spur (dBc) | at most -35, at ss | | no figure | | loop bench, ten transistor cycles | schematic | open |
| power (mW) | at most 13, at tt | 4.94 | 3.25 | 7.26 | loop bench, ten transistor cycles | schematic | met |
| duty_low, duty_high (output duty, %) | 42 to 58 | 47.0 to 48.4 | 48.3 to 48.9 | 46.1 to 48.3 | loop bench, ten transistor cycles | schematic | met |
| jitter (10 kHz to 62.5 MHz, rms, ps) | at most 5 | 2.54 | 3.18 | 2.01 | model bench | model | met |
| bandwidth_low, bandwidth_high (over N = 6, 7, 8, MHz) | 2.5 to 6 | 3.79 to 3.97 | 3.68 to 3.98 | 3.80 to 4.80 | model bench | model | met |
| peaking (dB) | at most 2 | 0.97 | 0.78 | 1.32 | model bench | model | met |
| cold_start (band search included, us) | stretch, at most 8 | 3.73 | 3.66 | 3.63 | model bench | model | met |
| logic_bench (failed checks of 53) | 0 | 0 | | | logic bench (`make logic`) | control logic in Icarus around the model's plant | met |
| logic_reset (output bits unknown after reset) | 0 | 0 | | | logic bench, Icarus reset test | control logic | met |
| flow_routing, flow_setup, flow_hold | | | | | not built | | open |

Three planted faults go with the sign-off configuration: a pin slip on the
band-3 switches of the ring stage, which the ring bench catches through
band_overlap (-24.6% at tt, `python3 -m clockgen.ringbench --corner tt`
on a patched copy), a stopped control-logic phase check, which the logic
bench catches, and an open leg of the pump's up source, which must fail
bandwidth_low in the model bench (1.41 MHz at tt on a patched copy, run
with code 7 in every band before the codes were set per band). All three were
caught in the recorded CI run, which ended SIGNOFF OPEN.

The pump current spreads 0.88 to 1.05 times nominal over ten mismatch
seeds at every corner (`make pump-seeds`, schematic), against 0.41 to 1.58
before the pump was rebuilt. The equalizer's reset moves vmid by under
0.001 mV when eq_en rises (`make equalizer-enable`).

The ten transistor cycles start from an open-loop pre-run of the whole
deck, three equalizer updates after the enable, in the state that the
loop holds once the slow path has settled: vctrl, the filter's n1 and
vcoarse at the lock voltage that the band count and both of the band's
gains predict, then moved together by one step to the target. Every
transient of the loop bench starts from held nodes rather than with
`uic`, which started the device models' internal nodes at 0 V and kicked
vctrl by 1.2 mV (*Simulation runs*). Row short_held is met at ff only.
The equalizer is still settling when the ten cycles start: with the ring
running, the mean of veq[4:0] steps at the enable (-8.2 mV at ss) and
comes back by about a ninth an update, so at ss the ring runs 0.45 MHz
faster each update (`make loop-open`, failure note "Loop: the ten cycles
started in lock drift after the equalizer fix"). In the product the
sequencer's EQUALIZE state runs 64 updates before the pump starts; the
bench's pre-run can afford three. A start-up gear beside the
common-mode loop's coupling resistor was tried and did not speed the
settling, because the share and update path sets the rate, and it was
taken out. The spread rows fail because the DVVCs' own offsets under
mismatch are several picoseconds and six updates do not settle the
equalizer ("Period spread with mismatch"). A DVVC rebuilt against those
offsets cut them to a third, but with its reset it settled more slowly in
the whole deck and was not adopted (signoff/pending).

The whole transistor loop over 64 reference cycles at tt (`make
loop-full`, on commit a516d84, with vcoarse started at vmid) took 4876 s
of CPU, and 240 s more for its pre-run. It ended at a lock error of
42.9 ps, over the 25 ps: after the 100 ps step its phase error lay flat at
-42.4 to -42.9 ps, where the behavioural settling run has -9.3 ps. The
cause was the slow path's hand-over, which a start with vcoarse at vmid
makes the loop track as a ramp (failure note "Loop: the whole transistor
loop locks with a -43 ps phase offset"); the loop bench now starts with
vcoarse settled. A run of `make loop-full` on that start was begun in this session and
stopped at 471 ns of its 520, behind the CI runs it shared the machine
with, so the whole loop's lock error with the settled start is not
measured yet.

The loop at tt in the recorded CI run (`clockgen.plots.lock` on the loop
bench's tt folder): the settling run with its 100 ps step and the ten
transistor cycles, which start from the pre-run.

![Lock at tt](doc/lock_tt.png)

The ring's tuning curves at tt, from before the slow tuning path was added
(`make plots` of the first loop, schematic):

![Ring tuning at tt](doc/tuning_tt.png)

The phase noise by source at tt (`python3 -m clockgen.modelbench --plot
tests/cases/model_params_tt.json doc/phase_noise.png`, model, from the
parameters written before the pump codes were set per band):

![Phase noise at tt](doc/phase_noise.png)

## CI time

The recorded CI run (commit ca4f3db) took 33 min 0 s of wall time and
11,964 s (199 min) of CPU on this 8-core machine, against the 30 minutes
it should take: the specification check took 25.5 minutes and the three
faults 7.0 (422 s). signoff starts each bench and corner as a job of its
own, eight at once, in the order of the rows, and every job's ngspice runs
share the pool's eight slots, served by class (*Simulation runs*).

| Bench | Limit (min) | Started after (min), tt / ss / ff | Took (min), tt / ss / ff |
|---|---|---|---|
| ring | 30 | 0 / 0 / 0 | 1.7 / 1.3 / 2.1 |
| loop | 45 | 0 / 0 / 0 | 24.6 / 25.7 / 24.9 |
| model | 45 | 4.6 / 5.0 / 14.4 | 18.9 / 19.9 / 10.7 |
| band_hold | 20 | 0 / 0 / 1.3 | 4.3 / 4.6 / 3.7 |
| spread | 45 | 1.7 / 2.2 / 4.3 | 14.5 / 12.2 / 21.2 |
| logic | 3 | 16.2 | 0.3 |

The same design's figures came out identical in the CI runs of this
session, whose times show how far CI still sits from its target and how
much it moves with the machine and the pool's order:

| Commit | Pool order | Wall (min) | CPU (s) | Loop / model / spread, longest (min) |
|---|---|---|---|---|
| 4e765c8 | at random | 28.8 | 10,232 | 21.7 / 16.3 / 18.8 |
| 654fcc3 | at random, spread one slot short | 39.1 | 12,103 | 23.6 / 10.3 / 18.8 |
| fddc04b | oldest first | stopped at 21 | | spread at ff projected last |
| ca4f3db | by class, then oldest | 33.0 | 11,964 | 25.7 / 19.9 / 21.2 |
| c6d7cd5 | by class, the loop's settling runs feeding | 35.6 | 13,166 | 25.0 / 21.8 / 23.1 |

The same ngspice runs took 18% more CPU in the run of 654fcc3 than in
that of 4e765c8 (the short run at tt 874 s against 721 s), so the machine
itself ran slower then. Part 1 of the CI time is therefore not met: one
of the four whole runs ended under 30 minutes, and in the recorded run the loop
bench took 25.7 minutes at ss, over half of its 45. There, the loop's
whole settling run and pump run waited in the last class behind the
spread bench, although the loop bench ends only after them; commit
c6d7cd5 moves them into the feeding class. Its CI run (clean clone, empty
HOME, SIGNOFF OPEN, faults caught) took 35.6 minutes and 13,166 s of CPU,
with a `make loop-full` run at the lowest priority beside it, so it gives
no better time. The model and spread benches keep limits of 45 minutes
(from 30 and 25): their own CPU is 5 minutes and 14 to 21 minutes a
corner, and the rest of their time is waiting for slots behind the loop
bench. Raising a limit is not a fix; the benches need less CPU, and the
largest part is the whole deck's 8 to 10 s of CPU a nanosecond, for the
pre-run's three updates and the ten cycles (*Simulation runs*).

This session cut CI's CPU from 15,355 s to 10,232 to 12,103 s: two
tuning points in place of six, the behavioural settling runs at an 8 ps
largest step (*Simulation runs*, which gives the fine-step comparison)
and the ordered pool.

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
| `make loop CORNER=ff` | the loop bench at one corner |
| `make model CORNER=ss` | the model bench at one corner |
| `make model-params` | the model bench at every corner, writing tests/cases/model_params_*.json |
| `make logic` | the control logic's reset test and cocotb bench |
| `make band-hold CORNER=tt` | the band-hold bench at one corner |
| `make spread CORNER=tt` | the spread bench with mismatch at one corner |
| `make spread-long`, `make spread-dvvc` | the spread bench's 40-update run, and the DVVC offsets under mismatch |
| `make pump-seeds CORNER=tt` | the pump current over ten named mismatch seeds |
| `make equalizer`, `make equalizer-rails`, `make equalizer-enable` | the equalizer bench, its rail starts, and the reset and enable |
| `make chgtol` | the loop's transistor runs at chgtol 1e-19 and 1e-17 |
| `make settle-step CORNER=tt` | the behavioural settling run at four largest steps beside its own |
| `make loop-open CORNER=tt` | the pre-run's open loop over eight equalizer updates |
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
