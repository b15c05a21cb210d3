Period spread with mismatch
===========================

The spread bench runs the oscillator core (``clockgen_osc``: the ring, the
edge detectors, the combiner, the output buffer, the equalizer and the
divider at N = 8 with its nine dummies) at 5 GHz, with a threshold offset
on every transistor. It reads the five output periods of a ring cycle, each
averaged over eight ring cycles, and prints their peak-to-peak with the
equalizer off, with the equalizer on, and with the DVVC integrators
started near each rail. The spine load is 200 fF, and ``vmid`` comes from
a 5 kOhm source at vdd/2 with 2 pF, which is how the bias block's divider
presents it. The bench is a command bench::

   python3 -m clockgen.spread --corner tt
   signoff sim signoff/clockgen.toml spread --corner tt

Mismatch
--------

Every device gets its own ``delvtrand`` instance parameter with a sigma of
10 mV. The offsets come from the seed name ``spread-a``, which is hashed
to the integer 10784509933754638766 (the first 8 bytes of its SHA-256,
big-endian). Each device's offset is drawn from that integer and the
device's own instance path (for example ``xeq.xdvvc3.nsource``), so
adding a device elsewhere leaves every other offset where it was.

The cells come from ``$SIGNOFF_NETLIST`` (or ``spice/`` outside signoff)
and the levels above them from ``spice/``. A subcircuit used five times
must carry five sets of offsets, so the bench writes a copy of the
hierarchy into its run folder (``mismatched.sp``) with one copy of each
subcircuit for every instance path, and appends ``delvtrand`` to each
device line. The bench names that file in its output. The 470 devices of
the core get offsets with a mean of 0.2 mV and a standard deviation of
9.4 mV.

Operating point
---------------

The ring must run at 1 GHz with this seed, so the bench searches for the
band and ``vctrl`` at the corner with the equalizer off. It measures
band 3 at vdd/2, moves by band steps of 19% towards the target, and then
takes secant steps in ``vctrl`` (the first one from a Kv of 0.9 f per
volt) until the ring is within 0.2% of 1 GHz. Each point starts from an
operating point with one phase pair held apart and every DVVC window
latch closed, and runs 4.5 ns. The last point leaves the ring oscillating
at the chosen ``vctrl``, and all four cases start from its final node
voltages.

Cases
-----

==========  ======================  ======================================  ========================
Case        Equalizer               Start                                   Figure
==========  ======================  ======================================  ========================
off         off                     oscillating ring                        ``spread_off_ps``
on          on at 0.5 ns            oscillating ring, equalizer in reset     ``spread_ps``
rail low    on at 0.5 ns            every level tied to 0.1 V for 2 ns      ``rail_low_spread_ps``
rail high   on at 0.5 ns            every level tied to vdd - 0.1 V, 2 ns   ``rail_high_spread_ps``
==========  ======================  ======================================  ========================

``rail_spread_ps`` is the larger of the two rail figures. In the rail
cases every ``level`` is tied to the rail and every ``sum_y`` to its
``sum_x`` for the first 2 ns after the enable, as in the equalizer bench,
so each integrator leaves with its output at the rail and its input where
its amplifier carries the load current.

The bench also prints the ring frequency with the equalizer off and on,
and the mean of ``veq[4:0]`` and of the five ``level`` outputs from
``vmid`` over the last update of each equalizer case.

Steps and run lengths
---------------------

One update takes one divided cycle, 8 ns. The equalizer cases run a fixed
number of updates at a coarse step (4 ps maximum, about 50 points an
output cycle), and each judged window then starts from that run's final
node voltages and runs at a 1 ps maximum step (200 points an output
cycle). The window covers eight ring cycles, which is one update, so the
update's own ripple is averaged in. The off case needs no settling, and
its window starts from the tuning run's final state.

Every transient uses KLU with ``chgtol=1e-19`` and no ``rshunt``. At a
10 ps maximum step the equalizer runs at tt stopped with a time step too
small at ``vmid`` in eight of nine tries, with ``chgtol`` from 1e-17 to
1e-19 and with or without ``rshunt=1e12``, while every run at 4 ps
finished. A run whose step still collapses is repeated once at half its
step, and the bench says so.

The full core costs about 6 s of CPU a nanosecond at the coarse step and
7 s at the fine step on this machine, so one update costs about 50 s per
case. The bench runs its cases side by side, at most three ngspice runs
at once, and uses six updates so that a corner stays near 20 core-minutes.
``--updates`` and ``--cases`` run a longer settling, and ``--check-step``
adds the off and on windows at the coarse step.
