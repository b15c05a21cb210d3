* Delay-variance voltage converter: integrates its own period against period j+2
.subckt dvvc own next ref last eq_en trim trim_ref level level_bus right_bus sum_bus sum_right_bus window_b vmid vdd vss

* Window latch
* One latch opens for both windows of the DVVC (own and ref) and closes at
* the next pulse (next and last), so its own edges are common to both and
* only the four input groups can tell the windows apart. Each group is four
* one-fin devices, which halves their threshold mismatch.
Nopen_own0 window_b own open_foot vss nmos_lvt nfin=1  $ 1 fin unit: four per input average the threshold offset
Nopen_own1 window_b own open_foot vss nmos_lvt nfin=1  $ unit
Nopen_own2 window_b own open_foot vss nmos_lvt nfin=1  $ unit
Nopen_own3 window_b own open_foot vss nmos_lvt nfin=1  $ unit
Nopen_ref0 window_b ref open_foot vss nmos_lvt nfin=1  $ same as the own group
Nopen_ref1 window_b ref open_foot vss nmos_lvt nfin=1  $ unit
Nopen_ref2 window_b ref open_foot vss nmos_lvt nfin=1  $ unit
Nopen_ref3 window_b ref open_foot vss nmos_lvt nfin=1  $ unit
Nclose_next0 window next vss vss nmos_lvt nfin=1  $ same as the own group
Nclose_next1 window next vss vss nmos_lvt nfin=1  $ unit
Nclose_next2 window next vss vss nmos_lvt nfin=1  $ unit
Nclose_next3 window next vss vss nmos_lvt nfin=1  $ unit
Nclose_last0 window last vss vss nmos_lvt nfin=1  $ same as the own group
Nclose_last1 window last vss vss nmos_lvt nfin=1  $ unit
Nclose_last2 window last vss vss nmos_lvt nfin=1  $ unit
Nclose_last3 window last vss vss nmos_lvt nfin=1  $ unit
Nkeep_b_p window_b window vdd vdd pmos_lvt nfin=1  $ 1 fin: a tenth of the four opening units
Nkeep_b_n window_b window vss vss nmos_lvt nfin=1  $ 1 fin: holds window_b low through the window
Nkeep_p window window_b vdd vdd pmos_lvt nfin=2  $ 2 fins: drives the source dump off at the window edge
Nkeep_n window window_b vss vss nmos_lvt nfin=1  $ 1 fin: a quarter of the closing units

* Start
* The windows start on the first delayed last pulse once the pulses run, so
* the first window is always an own window and every window that is
* integrated has its partner. They then run in reset as well. With no
* pulses alive stays low and holds run low, which also gives the operating
* point a single solution, and run low holds the window latch closed.
Nlast_b_p last_b last vdd vdd pmos_lvt nfin=1  $ 1 fin: static
Nlast_b_n last_b last vss vss nmos_lvt nfin=1  $ 1 fin: static
Npump alive last_b vdd vdd pmos_lvt nfin=1  $ 1 fin: charges alive in each last pulse
Ralive alive vss {2meg*rscale}
Calive alive vss {20f*cscale}
Nalive_b_p alive_b alive vdd vdd pmos_lvt nfin=1  $ 1 fin: static
Nalive_b_n alive_b alive vss vss nmos_lvt nfin=1  $ 1 fin: static
Nclear run alive_b vss vss nmos_lvt nfin=2  $ 2 fins: overrides the 1-fin keeper while the pulses are absent
Ncatch run_b late_last vss vss nmos_lvt nfin=2  $ 2 fins: sets run on the delayed last pulse
Nrun_b_p run_b run vdd vdd pmos_lvt nfin=1  $ 1 fin: weak keeper
Nrun_b_n run_b run vss vss nmos_lvt nfin=1  $ 1 fin: weak keeper
Nrun_p run run_b vdd vdd pmos_lvt nfin=1  $ 1 fin: weak keeper
Nrun_n run run_b vss vss nmos_lvt nfin=1  $ 1 fin: weak keeper
Nfoot open_foot run vss vss nmos_lvt nfin=8  $ 8 fins: common foot of both opening groups, so it adds the same delay to both
Nshut window run_b vss vss nmos_lvt nfin=2  $ 2 fins: outpulls the 2-fin keeper, and holds the window latch closed while run is low, since the latch has two states at DC and an open one would pour the source into one bucket until the first closing pulse

* Side select
* side is high from the delayed last pulse to the delayed next pulse, so
* it changes in the gaps, some 40 ps after each window has closed. It picks
* the buckets for the next window: own sinks from the left and sources to
* the right, ref the other way round. Each swap carries the charge of the
* lead nodes from one bucket to the other; with both swaps the same time
* after their window, the buckets stand alike at both and the two carries
* cancel.
Rdelay_last last late_last {20k*rscale}
Cdelay_last late_last vss {2f*cscale}
Rdelay_next next late_next {20k*rscale}
Cdelay_next late_next vss {2f*cscale}
Nside_set side_b late_last vss vss nmos_lvt nfin=2  $ 2 fins: flips the weak latch within the 100 ps pulse
Nside_clear side late_next vss vss nmos_lvt nfin=2  $ 2 fins: same as Nside_set
Nside_b_p side_b side vdd vdd pmos_lvt nfin=1  $ 1 fin: weak keeper
Nside_b_n side_b side vss vss nmos_lvt nfin=1  $ 1 fin: weak keeper
Nside_p side side_b vdd vdd pmos_lvt nfin=1  $ 1 fin: weak keeper
Nside_n side side_b vss vss nmos_lvt nfin=1  $ 1 fin: weak keeper

* Pass gates
* The pass and dump devices are steering pairs biased as cascodes rather
* than switches, so the source and sink see the same voltage in a window,
* whichever bucket they feed, and between windows. Their output
* conductance would otherwise turn the small difference of the two buckets
* into a difference of the two charges.
Npass_gate_p_up gate_pass_p window vdd vdd pmos_lvt nfin=1  $ 1 fin: turns the pass device off between windows
Npass_gate_p_down gate_pass_p window cas_p vss nmos_lvt nfin=2  $ 2 fins: pulls the gate to cas_p at the window start
Npass_gate_n_up gate_pass_n window_b cas_n vdd pmos_lvt nfin=2  $ 2 fins: lifts the gate to cas_n at the window start
Npass_gate_n_down gate_pass_n window_b vss vss nmos_lvt nfin=1  $ 1 fin: turns the pass device off between windows
Ndump_gate_p_up gate_dump_p window_b vdd vdd pmos_lvt nfin=1  $ 1 fin: turns the dump off in a window
Ndump_gate_p_down gate_dump_p window_b cas_p vss nmos_lvt nfin=2  $ 2 fins: pulls the gate to cas_p at the window end
Ndump_gate_n_up gate_dump_n window cas_n vdd pmos_lvt nfin=2  $ 2 fins: lifts the gate to cas_n at the window end
Ndump_gate_n_down gate_dump_n window vss vss nmos_lvt nfin=1  $ 1 fin: turns the dump off in a window

* Source
* The pass device and the dump switch hand the source current over at the
* window edges, and they are the same two devices in both windows. The
* side switches choose the bucket and change only in the gaps, with no
* current flowing, so their own timing and thresholds do not count.
Nsource_top source_mid bias_p vdd vdd pmos_lvt nfin=8  $ 8 fins, two in series: about 16 uA with a high output resistance
Nsource push bias_p source_mid vdd pmos_lvt nfin=8  $ lower half of the source
Ndump_p push gate_dump_p dump vdd pmos_slvt nfin=8  $ 8 fins: same as Npass_p, into the dump between windows
Npass_p push gate_pass_p lead_p vdd pmos_slvt nfin=8  $ 8 fins, weak inversion: cascode into the side switches in a window
Nside_pr lead_p side_b bucket_r vdd pmos_slvt nfin=2  $ 2 fins: own window, source into the right bucket with a small drop
Nside_pl lead_p side bucket_l vdd pmos_slvt nfin=2  $ 2 fins: ref window, source into the left bucket

* Sink
Nsink_bottom sink_mid dump vss vss nmos_lvt nfin=8  $ 8 fins, two in series: carries the source current
Nsink pull dump sink_mid vss nmos_lvt nfin=8  $ upper half of the sink
Ndump_n dump gate_dump_n pull vss nmos_slvt nfin=8  $ 8 fins: same as Npass_n, from the dump between windows
Npass_n pull gate_pass_n lead_n vss nmos_slvt nfin=8  $ 8 fins, weak inversion: cascode from the side switches in a window
Nside_nl lead_n side bucket_l vss nmos_slvt nfin=2  $ 2 fins: own window, sink from the left bucket with a small drop
Nside_nr lead_n side_b bucket_r vss nmos_slvt nfin=2  $ 2 fins: ref window, sink from the right bucket

* Buckets
* Each window lands on a bucket and reaches the integrator through Rbucket,
* which smooths the window pulses (1 ns) so that the level ripples far less
* at the ring rate. No charge is lost on the way.
Cbucket_l bucket_l vss {120f*cscale}
Rbucket_l bucket_l sum_l {8k*rscale}
Cbucket_r bucket_r vss {120f*cscale}
Rbucket_r bucket_r sum_r {8k*rscale}

* Integrator
* One amplifier integrates the difference of the two sides, so neither the
* source against the sink nor the amplifier's own offset enters the
* difference directly. Its input offset still sets the two buckets apart,
* and each lead node carries its capacitance times that difference from
* one bucket to the other at every swap, like a resistor between them.
* We therefore build the input pair and its loads of 32 one-fin units a
* side, which cuts the offset by more than five, and run the source at
* 16 uA, which halves the charge error against the signal.
* It has two stages because level drives the averaging resistors and must
* stay a virtual ground's output. Each output stage takes the opposite
* first-stage drain, so the amplifier inverts from sum_l to level. Both
* stages take their load gates from the mean of their own outputs, which
* holds the first stage's common mode without a loop, and the output
* stage's common mode is held at vmid by an amplifier of its own (below).
* Ccomp splits the poles, since the integrating capacitors alone close a
* unity-gain loop around both stages.
Ntail tail bias_p vdd vdd pmos_lvt nfin=2  $ 2 fins: about 5 uA, half of the source
Namp_l0 first_l sum_l tail vdd pmos_slvt nfin=1  $ 1 fin unit, slvt: 32 a side average the threshold offset
Namp_l16 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l1 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l17 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l2 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l18 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l3 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l19 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l4 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l20 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l5 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l21 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l6 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l22 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l7 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l23 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l8 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l24 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l9 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l25 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l10 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l26 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l11 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l27 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l12 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l28 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l13 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l29 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l14 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l30 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l15 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_l31 first_l sum_l tail vdd pmos_slvt nfin=1  $ unit
Namp_r0 first_r sum_r tail vdd pmos_slvt nfin=1  $ same as Namp_l0
Namp_r16 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r1 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r17 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r2 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r18 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r3 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r19 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r4 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r20 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r5 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r21 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r6 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r22 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r7 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r23 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r8 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r24 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r9 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r25 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r10 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r26 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r11 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r27 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r12 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r28 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r13 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r29 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r14 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r30 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r15 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Namp_r31 first_r sum_r tail vdd pmos_slvt nfin=1  $ unit
Nfirst_l0 first_l first_gate vss vss nmos_lvt nfin=1  $ 1 fin unit: in weak inversion the loads weigh as much as the inputs in the offset
Nfirst_l16 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l1 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l17 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l2 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l18 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l3 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l19 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l4 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l20 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l5 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l21 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l6 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l22 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l7 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l23 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l8 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l24 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l9 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l25 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l10 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l26 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l11 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l27 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l12 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l28 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l13 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l29 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l14 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l30 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l15 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_l31 first_l first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r0 first_r first_gate vss vss nmos_lvt nfin=1  $ same as Nfirst_l0
Nfirst_r16 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r1 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r17 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r2 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r18 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r3 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r19 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r4 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r20 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r5 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r21 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r6 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r22 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r7 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r23 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r8 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r24 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r9 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r25 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r10 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r26 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r11 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r27 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r12 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r28 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r13 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r29 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r14 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r30 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r15 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Nfirst_r31 first_r first_gate vss vss nmos_lvt nfin=1  $ unit
Rfirst_l first_l first_gate {5meg*rscale}
Rfirst_r first_r first_gate {5meg*rscale}
Nout_l0 level first_r vss vss nmos_lvt nfin=6  $ 6 fin unit, eight a side: 1.5 times the first stage's fins sets the output current
Nout_l1 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_l2 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_l3 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_l4 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_l5 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_l6 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_l7 level first_r vss vss nmos_lvt nfin=6  $ unit
Nout_r0 out_r first_l vss vss nmos_lvt nfin=6  $ same as Nout_l0
Nout_r1 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nout_r2 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nout_r3 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nout_r4 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nout_r5 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nout_r6 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nout_r7 out_r first_l vss vss nmos_lvt nfin=6  $ unit
Nhigh_l level load_gate vdd vdd pmos_lvt nfin=2  $ 2 fins: carries the output current near vmid
Nhigh_r out_r load_gate vdd vdd pmos_lvt nfin=2  $ 2 fins: same as Nhigh_l

* Output common mode
* The thresholds alone would leave the outputs some 60 mV off vmid, which
* trim would then have to carry. An error amplifier compares out_gate, the
* mean of level and out_r, with vmid and drives the load gates. Ccm_l and
* Ccm_r make the loads diodes at high frequency, so the amplifier's output
* is the loop's dominant pole. The mirror's source resistors put its diode
* near the load gate voltage, which keeps the systematic offset small, and
* cut the mirror's share of the threshold offset by about six.
Rmean_l level out_gate {500k*rscale}
Rmean_r out_r out_gate {500k*rscale}
Nsense_tail_bottom sense_tail_mid dump vss vss nmos_lvt nfin=1  $ 1 fin, two in series: an eighth of the sink, about 2 uA
Nsense_tail sense_tail dump sense_tail_mid vss nmos_lvt nfin=1  $ upper half of the tail
Nsense0 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ 1 fin unit, slvt: sixteen a side average the threshold offset to 3.5 mV
Nsense1 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense2 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense3 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense4 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense5 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense6 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense7 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense8 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense9 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense10 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense11 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense12 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense13 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense14 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense15 sense_mirror out_gate sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref0 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ same as Nsense0
Nsense_ref1 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref2 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref3 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref4 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref5 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref6 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref7 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref8 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref9 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref10 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref11 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref12 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref13 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref14 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nsense_ref15 load_gate vmid sense_tail vss nmos_slvt nfin=1  $ unit
Nmirror0 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ 1 fin unit: degenerated, so eight are enough
Nmirror1 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror2 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror3 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror4 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror5 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror6 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror7 sense_mirror sense_mirror mirror_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out0 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ same as Nmirror0
Nmirror_out1 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out2 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out3 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out4 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out5 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out6 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Nmirror_out7 load_gate sense_mirror mirror_out_top vdd pmos_lvt nfin=1  $ unit
Rmirror vdd mirror_top {150k*rscale}
Rmirror_out vdd mirror_out_top {150k*rscale}
Ccm_l level load_gate {40f*cscale}
Ccm_r out_r load_gate {40f*cscale}

* Integrating capacitors
Ccomp_l level first_r {15f*cscale}
Ccomp_r out_r first_l {15f*cscale}
* 12.5 fF puts the gain K near 6 (ss), 12 (tt) and 18 (ff) mV per ps per
* update, inside the 4.8 to 17.3 (ss) and 4.1 to 22.9 (ff) that keep the
* loop's slowest mode at 0.6 an update or less, with some 1.3 to spare at
* both ends.
Cint_l level sum_l {12.5f*cscale}
Cint_r out_r sum_r {12.5f*cscale}

* Balance
* Between windows the source flows into the dump and the sink draws from
* it, and the dump is the sink's own gate: any excess of the source lifts
* the gate until the sink carries the same current. The loop needs no
* window to run, so the two are already matched at a DC operating point.
Cdump dump vss {1p*cscale}

* Common-mode trim
* trim enters every DVVC through an equal resistor, so the veq mean loop
* corrects the five integrators by the same amount. The right side takes
* trim_ref, where trim rests when the mean needs no correction, so a DVVC
* with no offset draws no trim current. 1.25 MOhm gives the mean loop a
* time constant near one update, so the kick of the first windows after the
* start is gone within the reset, and some 200 nA of range a DVVC, which
* brings a level back from a rail in a few updates.
Rtrim trim sum_l {1.25meg*rscale}
Rtrim_ref trim_ref sum_r {1.25meg*rscale}
Rcas_top vdd cas_n {280k*rscale}
Rcas_mid cas_n cas_p {210k*rscale}
Rcas_bottom cas_p vss {210k*rscale}
Ccas_n cas_n vss {50f*cscale}
Ccas_p cas_p vss {50f*cscale}

* Bias
Nbias_top bias_mid bias_p vdd vdd pmos_lvt nfin=1  $ 1 fin, two in series: an eighth of the source
Nbias bias_p bias_p bias_mid vdd pmos_lvt nfin=1  $ lower half of the reference
Rbias bias_p vss {130k*rscale}
Cbias bias_p vdd {20f*cscale}

* Reset
* While eq_en is low the five integrators are joined into one, so their
* differences are cleared while the common-mode loop keeps holding their
* mean. The joined outputs also drive every veq through the averaging
* circuits, which therefore rest at the operating value.
Ninvert_p eq_en_b eq_en vdd vdd pmos_lvt nfin=1  $ 1 fin: static
Ninvert_n eq_en_b eq_en vss vss nmos_lvt nfin=1  $ 1 fin: static
Nreset_l level eq_en_b level_bus vss nmos_slvt nfin=2  $ 2 fins: a few kOhm, so the five amplifiers act as one
Nreset_r out_r eq_en_b right_bus vss nmos_slvt nfin=2  $ 2 fins: same as Nreset_l
Nreset_sum_l sum_l eq_en_b sum_bus vss nmos_slvt nfin=2  $ 2 fins: same as Nreset_l
Nreset_sum_r sum_r eq_en_b sum_right_bus vss nmos_slvt nfin=2  $ 2 fins: same as Nreset_l

Cw_window window vss {cwire}
Cw_window_b window_b vss {cwire}
Cw_eq_en_b eq_en_b vss {cwire}
Cw_last_b last_b vss {cwire}
Cw_alive alive vss {cwire}
Cw_alive_b alive_b vss {cwire}
Cw_run run vss {cwire}
Cw_run_b run_b vss {cwire}
Cw_open_foot open_foot vss {cwire}
Cw_late_last late_last vss {cwire}
Cw_late_next late_next vss {cwire}
Cw_side side vss {cwire}
Cw_side_b side_b vss {cwire}
Cw_source_mid source_mid vss {cwire}
Cw_push push vss {cwire}
Cw_lead_p lead_p vss {cwire}
Cw_lead_n lead_n vss {cwire}
Cw_gate_pass_p gate_pass_p vss {cwire}
Cw_gate_pass_n gate_pass_n vss {cwire}
Cw_cas_p cas_p vss {cwire}
Cw_cas_n cas_n vss {cwire}
Cw_sink_mid sink_mid vss {cwire}
Cw_pull pull vss {cwire}
Cw_bucket_l bucket_l vss {cwire}
Cw_bucket_r bucket_r vss {cwire}
Cw_sum_l sum_l vss {cwire}
Cw_sum_r sum_r vss {cwire}
Cw_tail tail vss {cwire}
Cw_out_r out_r vss {cwire}
Cw_first_l first_l vss {cwire}
Cw_first_r first_r vss {cwire}
Cw_first_gate first_gate vss {cwire}
Cw_out_gate out_gate vss {cwire}
Cw_load_gate load_gate vss {cwire}
Cw_sense_tail sense_tail vss {cwire}
Cw_sense_tail_mid sense_tail_mid vss {cwire}
Cw_sense_mirror sense_mirror vss {cwire}
Cw_mirror_top mirror_top vss {cwire}
Cw_mirror_out_top mirror_out_top vss {cwire}
Cw_dump dump vss {cwire}
Cw_gate_dump_p gate_dump_p vss {cwire}
Cw_gate_dump_n gate_dump_n vss {cwire}
Cw_bias_mid bias_mid vss {cwire}
Cw_bias_p bias_p vss {cwire}
.ends dvvc
