Blocks and ports
================

Every leaf block is one subcircuit in ``spice/NAME.sp``. The levels above
them (``ring``, ``mult``, ``equalizer`` and ``clockgen``) are separate files
in ``spice/`` that instantiate the leaf blocks, and every deck includes them.
Control inputs are single-ended CMOS levels, and a block makes its own
complements. Supplies are ``vdd`` and ``vss`` on every block, last in the
port list.

Conventions
-----------

* Devices are ASAP7 BSIM-CMG FinFETs (``Nname d g s b nmos_lvt nfin=2``),
  each with a short comment giving the reason for its size.
* Every local net carries its own wire-load capacitor, ``Cw_net net vss
  {cwire}``.
* Resistors and capacitors are ideal and scaled by the corner:
  ``{12k*rscale}``, ``{40p*cscale}``.
* No ``m=`` on our own subcircuits. Repeat the instance instead.
* Raising ``vctrl`` or ``veq`` shortens the stage delay, so the ring speeds
  up.

Ring phases
-----------

The ring has five inverting pseudo-differential stages, ``s0`` to ``s4``.
Stage ``s`` drives ``op_s`` and ``on_s``. The ten phases ``ph0`` to
``ph9`` are named in the order of their rising edges, one stage delay
apart, and ``ph(k+5)`` is the complement of ``ph(k)``.

=====  ======  =====  ======
Phase  Node    Phase  Node
=====  ======  =====  ======
ph0    op_0    ph5    on_0
ph1    on_1    ph6    op_1
ph2    op_2    ph7    on_2
ph3    on_3    ph8    op_3
ph4    op_4    ph9    on_4
=====  ======  =====  ======

The gap from ``ph(k)`` to ``ph(k+1)`` is the delay of stage ``(k+1) mod 5``.
Edge detector ``j`` makes a pulse from ``ph(2j)`` rising to ``ph(2j+1)``
rising, so output period ``j`` (from pulse ``j`` rising to pulse ``j+1``
rising) holds gaps ``2j`` and ``2j+1``:

======  ======  ==================  ========================
Period  Stages  DVVC j compares to  Averaging circuits fed
======  ======  ==================  ========================
0       1, 2    period 3            avg0, avg1
1       3, 4    period 4            avg2, avg3
2       0, 1    period 0            avg4, avg0
3       2, 3    period 1            avg1, avg2
4       4, 0    period 2            avg3, avg4
======  ======  ==================  ========================

Averaging circuit ``n`` drives ``veq[n]`` of stage ``n``. The tuning pair
of a stage sets its falling edges, and the next stage's rising edge follows
them, so raising ``veq[n]`` mostly shortens the gap of stage ``n+1``. The
three gaps after it move by -2/3, +1/2 and -1/3 of that step, so most of
the change lands in the one output period that ends with the gap of stage
``n+1``. Averaging circuit ``n`` therefore takes
one hold capacitor from each of the two DVVCs whose periods contain stage
``n+1``: avg0 from DVVC 0 and 2, avg1 from 0 and 3, avg2 from 1 and 3,
avg3 from 1 and 4, avg4 from 2 and 4. DVVC ``j`` compares period ``j``
with period ``j+3``.

This wiring was chosen from the veq sensitivity measured on the ring at
band 3, tt (0.084 ps/mV on the main period, 0.1 ps/mV summed over the five
periods). With it every nonzero eigenvalue of the loop lies within 27
degrees of the negative real axis. With the mapping by stage ``n`` and
periods ``j`` against ``j+1``, the weakest mode sits at 45 degrees with half
the gain, and with the lag of the averaging circuits the loop oscillates
before it settles. A change to the tuning pairs of ``ring_stage`` must be
checked against this wiring.

Every phase carries one edge-detector input and either the divider's clock
input (``ph0``) or an equal dummy (``div678_dummy``, defined with the oscillator core in spice/clockgen.sp).

Leaf blocks
-----------

============  =======================================================================================  ================================================================================
Cell          Ports                                                                                    Notes
============  =======================================================================================  ================================================================================
pfd           ref fb en up upb dn dnb vdd vss                                                          ``en`` low holds both flip-flops reset
cp            up upb dn dnb icp0 icp1 icp2 icp3 ibias nbias vctrl vbuf vdd vss                         ``icp`` code times one cell current (2.26 uA at tt), ``vbuf`` is the idle branch
cp_amp        vin vbuf nbias ibias vdd vss                                                             trims ``nbias`` until ``vbuf`` equals ``vin``
bias          ibcp ibamp vmid vdd vss                                                                  sinks each current out of a pmos diode in the receiver
lpf           vctrl vmid preset vdd vss                                                                R, C1, C2 (6 kOhm, 80 pF, 3 pF) and the preset switches
ring_stage    inp inn outp outn vctrl vcoarse veq th1 th2 th3 th4 th5 th6 th7 vdd vss                  ``th1`` to ``th7`` switch the band loads
dvvc          pulse window window_b next_b ref ref_b phi1 eq_en vmid trim hold_a hold_b level vdd vss  own window out, ``next_b`` from DVVC j+1, ``ref`` from DVVC j+3
avg           hold_a hold_b level phi2 phi3 eq_en vmid veq trim cm_mirror vdd vss                      ``trim`` and ``cm_mirror`` join all five
phigen        fb phi1 phi2 phi3 vdd vss                                                                ``phi1`` in fb high, ``phi2`` and ``phi3`` in fb low
div678        clk nsel0 nsel1 fb vdd vss                                                               ``nsel`` 0, 1, 2 divide by 6, 7, 8
edge_det      a b pulse vdd vss                                                                        pulse from ``a`` rising to ``b`` rising
pulse_comb    p0 p1 p2 p3 p4 out vdd vss                                                               equal path from every input
outbuf        in out vdd vss                                                                           drives the 200 fF spine
============  =======================================================================================  ================================================================================

Pump connections
----------------

``bias`` sinks its two currents out of a pmos diode in the receiving
block. ``ibamp`` follows vdd/rscale. ``ibcp`` is ``vmid`` less a
threshold, across resistors of the filter's kind, so Icp rises where the
ring's gain per volt falls and Icp x Kf holds over the corners (pump
document, Bias).

``cp_amp`` has no output stage of its own. It compares ``vbuf`` with
``vin`` (``vctrl``) and adds or removes current at the pump's down-source
diode on ``nbias``, which moves ``vbuf`` until the two are equal. That
only happens when the down current equals the up current, so the loop
also trims out the pump's up/down mismatch. ``vbuf`` and ``nbias`` join
``cp`` and ``cp_amp`` only, and nothing else may load them.

======  ======  ===========  ===========================================
Net     From    To           Value at tt
======  ======  ===========  ===========================================
ibcp    bias    cp           9.0 uA, gives Icp = 18.1 uA at code 8
ibamp   bias    cp_amp       2.9 uA
nbias   cp_amp  cp           0.38 V, the down-source gate
vbuf    cp      cp_amp       within 6 mV of ``vctrl``, 2 pF to vss
vmid    bias    lpf, veq0    vdd/2 from two 6 kOhm resistors, 2 pF
======  ======  ===========  ===========================================

Equalizer
---------

``spice/equalizer.sp`` holds ``phigen``, five ``dvvc`` and five ``avg``:

.. code-block:: text

   .subckt equalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid
   +                 veq0 veq1 veq2 veq3 veq4 vdd vss

``vmid`` is the ``bias`` output, vdd/2, and is also the value that every
``veq`` holds while ``eq_en`` is low. The blocks are joined by these nets:

===========  ===========  ===============================================
Net          From         To
===========  ===========  ===============================================
window j     DVVC j       DVVC j, DVVC j-3 (``ref``)
window_b j   DVVC j       DVVC j, DVVC j-1 (``next_b``), DVVC j-3
hold ja      DVVC j       avg 2j (mod 5)
hold jb      DVVC j       avg 2j+1 (mod 5)
level j      DVVC j       avg j, the integrator output for the mean
phi1         phigen       every DVVC, samples the integrators
phi2, phi3   phigen       every avg, shares the holds, then updates veq
trim         avg (all)    every DVVC, the common-mode correction
cm_mirror    avg (all)    avg (all), the shared mirror of the mean level
===========  ===========  ===============================================

Each pulse input is one 2-fin lvt gate (``Nset``), about 0.1 fF. Each
``veq`` output drives its stage's 20 kOhm and 100 fF filter. The
equalizer draws about 0.35 mA at tt, most of it in the DVVC integrators.

Band code
---------

``band[2:0]`` selects how many of the seven loads are on, as a thermometer
code: band 0 switches none in (fastest), band 7 switches all seven. The
control logic decodes ``band[2:0]`` into ``th1`` to ``th7``, so the ring
sees only the thermometer lines. Load ``k`` adds 21% to the stage's total
load with loads 1 to ``k-1`` on, so the bands step by 21%. Each band spans
about 47% of its frequency over the control window at tt and about a
third at 125 C, where the span is least. The ring's speed moves by more
than 3 to 1 over the corners and their crossings, and 21% steps keep every
target within the search's seven counts of a band centre at vmid (the
design-failure notes on the ring's corner spread and on its gain over
temperature have the figures). Kv at vmid is about 1.8 times the
frequency per volt at tt, the same in every band, and each band has its
own pump code in the register block (Control logic, Registers).
