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
          |                         veq0..4 ^       |                   v
          |                                 +-- 5 x avg <-- 5 x DVVC <--+
          |                                      phi1..3 <-- phigen <-- fb
          +-------------------- fb <-- div678 (nsel) <-- ph0 (dummies on ph1..ph9)
```

## Results

Every figure below names the run that made it and says whether it comes
from the schematic (transistors in ngspice) or from the model. Corners are
the specification's: tt (0.7 V, 25 C), ss (0.665 V, 125 C, passives +20%)
and ff (0.735 V, -40 C, passives -20%).

| Row | Specification limit | tt | ss | ff | Run | Kind | Status |
|---|---|---|---|---|---|---|---|
| ring_low (lowest ring frequency, MHz) | at most 750 | 394.6 | 244.6 | 685.6 | ring bench (`make ring`) | schematic | met |
| ring_high (highest ring frequency, MHz) | at least 1000 | 1810.2 | 1093.9 | 3114.6 | ring bench | schematic | met |
| band_overlap (least overlap of neighbouring bands, %) | at least 10 | 31.7 | 17.4 | 38.1 | ring bench | schematic | met |
| lock_typical, lock_corners (lock error after a 100 ps step, ps) | at most 25 | 11.3 | 11.4 | 8.8 | loop bench (`make loop`), settling run | schematic front end (PFD, pump, bias, filter) with a behavioural ring and divider fitted to the ring's tuning runs | met |
| power (mW) | at most 13, at tt | 4.93 | 3.23 | 7.23 | loop bench, ten-cycle run | schematic | met |
| duty_low, duty_high (output duty, %) | 42 to 58 | 46.2 to 46.8 | 46.5 to 47.0 | 45.9 to 46.6 | loop bench, ten-cycle run | schematic | met |
| ref_spur (dBc) | at most -35, at ss | not measured | not measured | not measured | loop bench, ten-cycle run | schematic | open |
| step_agreement, spread, jitter, bandwidth, peaking | | | | | not built | model | open |
| logic_bench (failed checks of the logic bench) | at most 0 | 0 | | | logic bench (`make logic`, 53 checks) | control logic in Icarus around a phase-domain plant with every corner's figures | met |
| logic_reset (output bits unknown after reset) | at most 0 | 0 | | | logic bench, Icarus reset test | control logic | met |
| flow rows | | | | | not built | | open |

The ten-cycle run of the loop bench also shows 10 fb edges in ten
reference cycles at every corner, and a pump correction of the right sign:
the charge the pump moves per cycle grows with the phase error at 14.9 uA
(tt), 11.4 uA (ss) and 16.3 uA (ff), against 13.75 uA set at tt. The ring
draws 4.12 mW at tt (ring bench). The ref_spur row stays open because the
ten cycles are not yet steady. The equalizer's enable moves the mean of
veq[4:0] by up to 11 mV (tt) in the first updates, so the output runs 0.07
to 0.35% off 40 times the reference over the window and the spur fit gives
no figure. The unmet and unbuilt items are listed with their reasons in
signoff/pending, which `make test` prints.

The ring's tuning curves at tt (`make plots`, schematic):

![Ring tuning at tt](doc/tuning_tt.png)

The settling run and the ten-cycle run at tt (`make lock`, then `make plots`):

![Lock at tt](doc/lock_tt.png)

The equalizer bench (`make equalizer`) and the band-hold bench (`make
band-hold`) are run by hand, and their figures are kept in the design
review findings (DR8, DR9 and R2-1).

The loop bench uses the two runs that the specification allows in place of
one long transistor run. The whole transistor loop over 64 reference cycles
took 4436 s (74 minutes) of CPU at tt with a 4 ps maximum step (`make
loop-full`, schematic), over the 30 minutes that one run may take. The
behavioural settling run gives lock_error_ps, and the ten transistor cycles
give the rest.

The full run also shows what the two runs leave out. It starts from the
settling run's locked state with the 100 ps step and enables the equalizer
1 ns in. The enable transient pulls the phase error to -284 ps by the
twelfth cycle, and the loop brings it back, but over the last 16 cycles it
is still 44.6 to 47.9 ps, against 11.3 ps in the settling run. Its lock
error of 47.9 ps would not meet the specification's 25 ps, so the loop on
transistors is not yet shown to settle in 64 cycles. The cause is the
equalizer's enable (listed in signoff/pending as eq_common_mode). An
earlier full run, before the equalizer's reset change, took 4199 s and
ended at 176 ps.

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
Python 3.11, Icarus Verilog with cocotb (requirements.txt) for the logic
bench, and `signoff`, the project's sign-off tool. Two commands do the
whole set-up on a fresh machine:

    make lock     # the loop bench at tt: tuning, settling run and transistor run, with its figures
    make test     # the pytest cases, then signoff run on every configuration (CI runs this)

`make lock` prints the loop bench's figures and the verdict on each row
it feeds. It exits with an error while any of those rows is open (today
ref_spur and step_agreement, which print no figure yet).

`signoff run signoff/clockgen.toml` ends with one verdict line. Only SIGNOFF
PASS is signed off. Until every row is built and met the verdict is SIGNOFF
OPEN, and signoff/pending lists everything that is still open with its
reason.

Other targets:

| Target | Runs |
|---|---|
| `make ring CORNER=ss` | the ring bench at one corner |
| `make loop CORNER=ff` | the loop bench at one corner |
| `make logic` | the control logic's reset test and cocotb bench |
| `make equalizer` | the equalizer bench at tt, recorded in the design review findings |
| `make equalizer-rails` | the equalizer bench with the DVVC integrators started at 0.1 V and at 0.6 V |
| `make band-hold` | a band chosen at 0.70 V and 25 C, held at 0.665 V and 125 C and at 0.735 V and -40 C |
| `make loop-full` | the whole transistor loop for 64 reference cycles, with its CPU time |
| `make bench B=cp CORNER=tt` | any block bench in benches/ |
| `make plots` | the PNG plots in doc/ |

## Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the levels ring, mult, equalizer and clockgen |
| benches/ | ngspice benches, one a block, and the ring bench |
| rtl/ | the control logic in SystemVerilog, one module a file |
| clockgen/ | measurement code, the loop and logic bench scripts and the deck runner |
| tests/ | pytest cases, with inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block ports, design notes, the review's findings and design failures |
