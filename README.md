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

RESULTS_PLACEHOLDER
