* Delay-variance voltage converter: integrates its own period against a reference period
.subckt dvvc pulse window window_b next_b ref ref_b phi1 eq_en level_bus sum_bus trim hold_a hold_b level vdd vss

* Window latch
* window_b is dynamic. It falls with this pulse and rises when the next
* window starts, so the window spans one output period. While eq_en is low
* every window is held closed, so no steered current reaches the y side.
Nset window_b pulse set_low vss nmos_lvt nfin=2  $ 2 fins: pulls window_b low well inside the 100 ps pulse
Nset_enable set_low eq_en vss vss nmos_lvt nfin=4  $ 4 fins: twice Nset, so the stack adds little delay, and the same delay at both ends of a window
Nhold window_b eq_en vdd vdd pmos_lvt nfin=1  $ 1 fin: holds the window closed in reset, off in operation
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
Nsource source_p bias_p vdd vdd pmos_lvt nfin=3  $ 3 fins: about 12 uA, three times the bias diode
Nsteer_px sum_x gate_px source_p vdd pmos_slvt nfin=4  $ 4 fins: stays saturated with source_p near 0.43 V
Nsteer_py sum_y gate_py source_p vdd pmos_slvt nfin=4  $ 4 fins: matches the other branch

* Sink, steered out of sum_y during its own period
Nsink source_n cm_gate sink_low vss nmos_lvt nfin=3  $ 3 fins: carries the source current at a gate near 0.4 V
Rsink sink_low vss {5k*rscale}
Nsteer_nx sum_x gate_nx source_n vss nmos_slvt nfin=4  $ 4 fins: stays saturated with source_n near 0.26 V
Nsteer_ny sum_y gate_ny source_n vss nmos_slvt nfin=4  $ 4 fins: matches the other branch

* Integrators
* sum_x and sum_y are virtual grounds, so the source and sink see fixed
* voltages and their output conductance does not leak the integrators.
* out_x is held by the feedback below and only balances the sink against
* the source. The other output, level, carries the whole period difference.
Namp_x out_x sum_x vss vss nmos_lvt nfin=4  $ 4 fins: sinks the 20 uA load plus the steered current
Nload_x out_x bias_p vdd vdd pmos_lvt nfin=4  $ 4 fins: 20 uA, twice the steered current
Cint_x out_x sum_x {200f*cscale}
Namp_y level sum_y vss vss nmos_lvt nfin=4  $ 4 fins: same as Namp_x
Nload_y level bias_p vdd vdd pmos_lvt nfin=4  $ 4 fins: same as Nload_x
Cint_y level sum_y {50f*cscale}

* Sink feedback
* Charge into sum_x lowers out_x, so the sink gate must rise when out_x
* falls, and Ncmfb supplies that inversion. The divider to mid-supply cuts
* the loop gain to keep it stable, and the large Cint_x keeps the ripple of
* out_x, and so of the sink current, small. Holding out_x rather than the
* mean of both outputs keeps sum_x still, which cuts the integrator leak
* by 2.5 times. The divider has its own pair of resistors to the rails
* because a path to vmid would load the 5 kOhm bias divider.
Rsense out_x cm_sense {680k*rscale}
Rsense_top vdd cm_sense {240k*rscale}
Rsense_bottom cm_sense vss {240k*rscale}
Ncmfb cm_gate cm_sense cm_degen vss nmos_lvt nfin=2  $ 2 fins: holds out_x near 0.41 V with 9 kohm below it
Rcm_degen cm_degen vss {9k*rscale}
Rcm_load vdd cm_gate {50k*rscale}
Ccm_gate cm_gate vss {30f*cscale}

* Common-mode trim from the averaging circuits
* trim reaches every integrator through an equal resistor, so the common-mode
* loop corrects the five integrators together. Rtrim_bias goes to vss rather
* than to drive_lo, which rises by 17 mV once the windows run.
Rtrim trim sum_y {2meg*rscale}
Rtrim_bias sum_y vss {4.1meg*rscale}

* Bias
Nbias bias_p bias_p vdd vdd pmos_lvt nfin=1  $ 1 fin: 4 uA reference for the source and the loads
Rbias bias_p vss {70k*rscale}
Cbias bias_p vdd {20f*cscale}
Rdrive_top vdd drive_hi {49k*rscale}
Rdrive_mid drive_hi drive_lo {114k*rscale}
Rdrive_bot drive_lo vss {37k*rscale}
Cdrive_hi drive_hi vss {50f*cscale}
Cdrive_lo drive_lo vss {50f*cscale}

* Reset
* While eq_en is low the five y integrators are joined into one, outputs on
* level_bus and inputs on sum_bus. The differential modes are then cleared,
* while the common mode keeps integrating under the common-mode loop as it
* does in operation. At the enable only these switches and the window hold
* open, so the mean of the levels carries on from where the loop holds it,
* and nothing in the reset draws current from vmid. The windows stay closed
* in reset because the steered pulses of one DVVC would otherwise flow
* through these switches to the integrator of another.
Nrest_level level eq_en level_bus vdd pmos_slvt nfin=1  $ 1 fin: carries only the nA of the trim paths, so its channel charge at the release stays small
Nrest_sum sum_y eq_en sum_bus vdd pmos_slvt nfin=1  $ 1 fin: same as Nrest_level

* Reset feed
* In operation the steering leaves about 36 nA on each sum_y at tt with a
* 1 GHz ring, and the closed windows give none. Rrest_feed supplies that
* current in reset, so trim already rests near its working value and the
* finite gain of the common-mode amplifier does not turn its move into a
* step of the veq mean. A resistor tracks the steering only at tt.
Nrest_feed sum_y eq_en rest_feed vdd pmos_slvt nfin=1  $ 1 fin: far below the 9.1 MOhm in series
Rrest_feed vdd rest_feed {9.1meg*rscale}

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
Cw_sink_low sink_low vss {cwire}
Cw_set_low set_low vss {cwire}
Cw_sum_x sum_x vss {cwire}
Cw_sum_y sum_y vss {cwire}
Cw_rest_feed rest_feed vss {cwire}
Cw_out_x out_x vss {cwire}
Cw_cm_sense cm_sense vss {cwire}
Cw_cm_gate cm_gate vss {cwire}
Cw_cm_degen cm_degen vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_drive_hi drive_hi vss {cwire}
Cw_drive_lo drive_lo vss {cwire}
.ends dvvc
