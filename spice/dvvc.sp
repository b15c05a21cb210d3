* Delay-variance voltage converter: integrates its own period against a reference period
.subckt dvvc pulse window window_b next_b ref ref_b phi1 eq_en level_bus sum_bus trim hold_a hold_b level vdd vss

* Window latch
* window_b is dynamic. It falls with this pulse and rises when the next
* window starts, so the window spans one output period. The windows also
* run in reset (see Reset below).
Nset window_b pulse vss vss nmos_lvt nfin=2  $ 2 fins: pulls window_b low well inside the 100 ps pulse
* Rkeep gives window_b a DC path, so that a deck has an operating point
* with every window closed. At 10 MOhm the enable bench's operating point
* failed at ff.
Rkeep vdd window_b {100meg*rscale}
Nclear window_b next_b vdd vdd pmos_lvt nfin=2  $ 2 fins: ends the window one gate after the next one starts
Nwindow_p window window_b vdd vdd pmos_lvt nfin=4  $ 4 fins: keeps window within 3 ps of window_b, which sets the residual offset
Nwindow_n window window_b vss vss nmos_lvt nfin=3  $ 3 fins: balanced against the 4-fin pull-up

* Steering drivers
* Both steering pairs are driven between the same two mid-rail levels, so
* their gates cross at one voltage where every device conducts. Full-swing or
* per-side levels leave a gap or an overlap at one edge of each window, and
* the source and sink see different window lengths (about 20 ps of offset).
Ndrive_px_p gate_px ref_b drive_hi vdd pmos_lvt nfin=2  $ 2 fins: 10 ps edge into the steering gate
Ndrive_px_n gate_px ref_b drive_lo vss nmos_lvt nfin=2  $ 2 fins: same drive as the pull-up
Ndrive_py_p gate_py ref drive_hi vdd pmos_lvt nfin=2  $ 2 fins: same as gate_px
Ndrive_py_n gate_py ref drive_lo vss nmos_lvt nfin=2  $ 2 fins: same as gate_px
Ndrive_nx_p gate_nx window drive_hi vdd pmos_lvt nfin=2  $ 2 fins: same circuit as the source-side drivers
Ndrive_nx_n gate_nx window drive_lo vss nmos_lvt nfin=2  $ 2 fins: same circuit as the source-side drivers
Ndrive_ny_p gate_ny window_b drive_hi vdd pmos_lvt nfin=2  $ 2 fins: same circuit as the source-side drivers
Ndrive_ny_n gate_ny window_b drive_lo vss nmos_lvt nfin=2  $ 2 fins: same circuit as the source-side drivers

* Source, steered into sum_y during the reference period
* The steering pair's threshold offset moves source_p, and the two virtual
* grounds differ by the amplifiers' offsets. Either would change the
* steered current between the x and y sides through the source's output
* conductance, so the source is cascoded and degenerated.
Nsource source_casc bias_p source_top vdd pmos_lvt nfin=3  $ 3 fins: about 10 uA, degenerated as the bias diode is
Ncasc_p source_p casc_p source_casc vdd pmos_lvt nfin=4  $ 4 fins: holds source_casc near 0.6 V while source_p sits near 0.4 V
Rsource_top vdd source_top {6.67k*rscale}
Nsteer_px sum_x gate_px source_p vdd pmos_slvt nfin=4  $ 4 fins: source_p near 0.40 V
Nsteer_py sum_y gate_py source_p vdd pmos_slvt nfin=4  $ 4 fins: matches the other branch

* Sink, steered out of sum_y during its own period, cascoded as the source is
Nsink sink_casc cm_gate sink_low vss nmos_lvt nfin=3  $ 3 fins: carries the source current at a gate near 0.35 V
Ncasc_n source_n casc_n sink_casc vss nmos_lvt nfin=4  $ 4 fins: holds sink_casc near 0.12 V under source_n near 0.26 V
Rsink sink_low vss {5k*rscale}
Nsteer_nx sum_x gate_nx source_n vss nmos_slvt nfin=4  $ 4 fins: source_n near 0.26 V
Nsteer_ny sum_y gate_ny source_n vss nmos_slvt nfin=4  $ 4 fins: matches the other branch

* Integrators
* sum_x and sum_y are virtual grounds, so the source and sink see fixed
* voltages and their output conductance does not leak the integrators.
* out_x is held by the feedback below and only balances the sink against
* the source. The other output, level, carries the whole period difference.
* A threshold offset in an amplifier or its load moves one virtual ground
* against the other. Each amplifier is therefore four devices in parallel
* (four times the area, half the offset), and each load is degenerated.
Namp_x_a out_x sum_x vss vss nmos_rvt nfin=4  $ 4 fins, rvt: four in parallel keep sum_x near 0.32 V
Namp_x_b out_x sum_x vss vss nmos_rvt nfin=4  $ second quarter of the amplifier
Namp_x_c out_x sum_x vss vss nmos_rvt nfin=4  $ third quarter
Namp_x_d out_x sum_x vss vss nmos_rvt nfin=4  $ fourth quarter
Nload_x out_x bias_p load_x_top vdd pmos_lvt nfin=4  $ 4 fins: about 16 uA with Rload_x
Rload_x vdd load_x_top {5k*rscale}
Cint_x out_x sum_x {200f*cscale}
Namp_y_a level sum_y vss vss nmos_rvt nfin=4  $ same as Namp_x_a
Namp_y_b level sum_y vss vss nmos_rvt nfin=4  $ same as Namp_x_b
Namp_y_c level sum_y vss vss nmos_rvt nfin=4  $ same as Namp_x_c
Namp_y_d level sum_y vss vss nmos_rvt nfin=4  $ same as Namp_x_d
Nload_y level bias_p load_y_top vdd pmos_lvt nfin=4  $ same as Nload_x
Rload_y vdd load_y_top {5k*rscale}
Cint_y level sum_y {50f*cscale}

* Sink feedback
* Charge into sum_x lowers out_x, so the sink gate must rise when out_x
* falls, and Ncmfb supplies that inversion. The large Cint_x keeps the
* ripple of out_x, and so of the sink current, small. Holding out_x rather
* than the mean of both outputs keeps sum_x still, which cuts the
* integrator leak by 2.5 times. The sense takes half of out_x and the loop
* gain is cut by degenerating Ncmfb. A deeper divider turned the offset of
* Ncmfb into several times as much on out_x, which moved sum_x through the
* finite gain of the x amplifier. The divider goes to vdd, not to vmid,
* to keep it off the bias block's 5 kOhm divider.
Rsense out_x cm_sense {400k*rscale}
Rsense_top vdd cm_sense {400k*rscale}
Ncmfb cm_gate cm_sense cm_degen vss nmos_lvt nfin=2  $ 2 fins: holds out_x near 0.48 V with 36 kohm below it
Rcm_degen cm_degen vss {36k*rscale}
Rcm_load vdd cm_gate {50k*rscale}
Ccm_gate cm_gate vss {30f*cscale}

* Common-mode trim from the averaging circuits
* trim reaches every integrator through an equal resistor, so the common-mode
* loop corrects the five integrators together. Rtrim_bias goes to vss rather
* than to drive_lo, which rises by 17 mV once the windows run.
Rtrim trim sum_y {2meg*rscale}
Rtrim_bias sum_y vss {4.1meg*rscale}

* Bias
Nbias bias_p bias_p bias_top vdd pmos_lvt nfin=1  $ 1 fin: reference for the source and the loads
Rbias_top vdd bias_top {20k*rscale}
Rbias bias_p vss {70k*rscale}
Cbias bias_p vdd {20f*cscale}
Rdrive_top vdd drive_hi {49k*rscale}
Rdrive_cascode_n drive_hi casc_n {31k*rscale}
Rdrive_cascode_p casc_n casc_p {34k*rscale}
Rdrive_mid casc_p drive_lo {49k*rscale}
Rdrive_bot drive_lo vss {37k*rscale}
Cdrive_hi drive_hi vss {50f*cscale}
Cdrive_lo drive_lo vss {50f*cscale}
Ccasc_n casc_n vss {20f*cscale}
Ccasc_p casc_p vss {20f*cscale}

* Reset
* While eq_en is low the five y integrators are joined into one, outputs on
* level_bus and inputs on sum_bus. The differential modes are then cleared,
* while the common mode keeps integrating under the common-mode loop as it
* does in operation. At the enable only these switches open, so the mean
* of the levels carries on from where the loop holds it, and nothing in
* the reset draws current from vmid.
* The windows keep running in reset. The five period differences sum to
* zero around the ring, so the joined integrator receives only the charge
* that the steering leaves in common, the same charge that trim takes up
* in operation at every corner. trim then rests at its working value
* before the enable. A fixed feed in its place (9.1 MOhm from vdd) matched
* the steering only at tt.
Nrest_level level eq_en level_bus vdd pmos_slvt nfin=1  $ 1 fin: carries only the nA of the trim paths, so its channel charge at the release stays small
Nrest_sum sum_y eq_en sum_bus vdd pmos_slvt nfin=1  $ 1 fin: same as Nrest_level


* Sample
Nsample_a hold_a phi1 level vss nmos_slvt nfin=1  $ 1 fin: settles 15 fF from the driven output in well under phi1
Nsample_b hold_b phi1 level vss nmos_slvt nfin=1  $ 1 fin: same as Nsample_a
Chold_a hold_a vss {15f*cscale}
Chold_b hold_b vss {15f*cscale}

Cw_gate_px gate_px vss {cwire}
Cw_gate_py gate_py vss {cwire}
Cw_gate_nx gate_nx vss {cwire}
Cw_gate_ny gate_ny vss {cwire}
Cw_source_p source_p vss {cwire}
Cw_source_n source_n vss {cwire}
Cw_source_casc source_casc vss {cwire}
Cw_source_top source_top vss {cwire}
Cw_sink_casc sink_casc vss {cwire}
Cw_load_x_top load_x_top vss {cwire}
Cw_load_y_top load_y_top vss {cwire}
Cw_bias_top bias_top vss {cwire}
Cw_casc_p casc_p vss {cwire}
Cw_casc_n casc_n vss {cwire}
Cw_sink_low sink_low vss {cwire}
Cw_sum_x sum_x vss {cwire}
Cw_sum_y sum_y vss {cwire}
Cw_out_x out_x vss {cwire}
Cw_cm_sense cm_sense vss {cwire}
Cw_cm_gate cm_gate vss {cwire}
Cw_cm_degen cm_degen vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_drive_hi drive_hi vss {cwire}
Cw_drive_lo drive_lo vss {cwire}
.ends dvvc
