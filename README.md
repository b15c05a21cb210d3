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

RESULTS_TABLE

The loop bench uses the two runs that the specification allows in place of
one long transistor run, because the whole transistor loop over 64
reference cycles takes CPU_FULL at tt with a 4 ps step (run
`make loop-full`, FULL_DETAIL). The behavioural settling run gives
lock_error_ps, and the ten transistor cycles give the rest.

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`,
Python 3.11 and `signoff`, the project's sign-off tool. Two commands do the
whole set-up on a fresh machine:

    make lock     # the loop bench at tt: tuning, settling run and transistor run, with its figures
    make test     # the pytest cases, then signoff run on every configuration (CI runs this)

`signoff run signoff/clockgen.toml` ends with one verdict line. Only SIGNOFF
PASS is signed off. Until every row is built and met the verdict is SIGNOFF
OPEN, and signoff/pending lists everything that is still open with its
reason.

Other targets:

| Target | Runs |
|---|---|
| `make ring CORNER=ss` | the ring bench at one corner |
| `make loop CORNER=ff` | the loop bench at one corner |
| `make equalizer` | the equalizer bench at tt, recorded in doc/design_review.rst |
| `make loop-full` | the whole transistor loop for 64 reference cycles, with its CPU time |
| `make bench B=cp CORNER=tt` | any block bench in benches/ |
| `make plots` | the PNG plots in doc/ |

## Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the levels ring, mult, equalizer and clockgen |
| benches/ | ngspice benches, one a block, and the ring bench |
| clockgen/ | measurement code, the loop bench script and the deck runner |
| tests/ | pytest cases, with inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block ports, design notes, the review's findings and design failures |
