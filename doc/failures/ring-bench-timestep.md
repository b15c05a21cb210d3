# Ring bench: transient stops with the real loads attached

## What was seen

The ring alone ran at any step. With the multiplier on its phases, the
transient often stopped early with "timestep too small" (trouble reported at
ph0) once the step limit was above about 6 ps, and now and then at 4 ps. At
ff the operating point itself failed, with a singular matrix at the internal
nodes of the divider dummies. In a first draft of the bench an early stop
also left the run's checks holding values from the run before, and figures
from failed runs were printed.

## Cause

The stops come from the combiner. In 24 short runs at ff (three bands, both
ends of the window, four step limits from 3.5 to 4 ps), the ring with its
five detectors never stopped, and adding the combiner made 8 of 24 stop. A
detector and the combiner driven from ideal sources stop the same way at
steps of 5 ps and more, with the trouble at the detector's b_bar. The default
charge tolerance (chgtol, 1e-14 C) is a hundred times the charge on these
small nodes, so nothing limits the step across their edges.

The singular matrix comes from devices that carry no drain-source voltage at
-40 C, above all the tied-off dummy devices whose drain and source share one
net.

## Fix

The bench sets chgtol to 1e-19 C, which took the same 24 runs from 9 stops
to none, holds the step at 4 ps or less, and repeats a run that still stops
early with a finer step. Every run starts from an initial condition on the
phases with uic, so no operating point is solved. A run is accepted only when
the transient reached its stop time and both counted edges were found, and
the figures are printed only when every run was accepted.
