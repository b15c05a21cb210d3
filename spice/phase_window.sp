* Phase window, low after a reference cycle with an up or dn pulse over 1 ns
.subckt phase_window ref up upb dn dnb phase_ok vdd vss

* Either pump pulse
Nmp_any_up any upb vdd vdd pmos_lvt nfin=1  $ 1 fin: some 10 kOhm, small beside the timing resistor
Nmp_any_dn any dnb vdd vdd pmos_lvt nfin=1  $ 1 fin: same
Nmn_any_up any upb any_stack vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_any_dn any_stack dnb vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_any_n any_n any vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_any_n any_n any vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* The NAND loads upb and dnb, so up and dn get the same gate load to keep
* the two pump switch pairs crossing together.
Nmp_load_up load_up up vdd vdd pmos_lvt nfin=1  $ copy of the NAND's pmos on upb
Nmn_load_up load_up up vss vss nmos_lvt nfin=1  $ copy of the NAND's nmos on upb
Nmp_load_dn load_dn dn vdd vdd pmos_lvt nfin=1  $ same for dn
Nmn_load_dn load_dn dn vss vss nmos_lvt nfin=1  $ same for dn

* Timer
* The capacitor is the gate of a pmos in inversion, not an ideal capacitor.
* Its oxide is thicker at ss and thinner at ff, which works against rscale,
* whereas an ideal R and C would move the threshold by 0.64 to 1.44.
Rtimer any ramp {450k*rscale}
Nmp_timer timer_drain ramp vdd vdd pmos_lvt nfin=40  $ 40 fins: about 3 fF with the wires, 1 ns with 450 kOhm
Nmn_ramp_clear ramp any_n vss vss nmos_lvt nfin=2  $ 2 fins: empties the capacitor well within 100 ps of the pulse end
Nmp_trip late_set_n ramp vdd vdd pmos_lvt nfin=1  $ 1 fin: trips near vdd/2, so the time is 0.7 RC
Nmn_trip late_set_n ramp vss vss nmos_lvt nfin=1  $ 1 fin: same

* Late flag, NAND latch set by the timer and cleared after each ref fall
Nmp_late_set late late_set_n vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_late_hold late late_b vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_late_set late late_set_n late_stack vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_late_hold late_stack late_b vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_late_b_clear late_b clear_n vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_late_b_hold late_b late vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_late_b_clear late_b clear_n late_b_stack vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_late_b_hold late_b_stack late vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* Clocks
Nmp_clock_n clock_n ref vdd vdd pmos_lvt nfin=1  $ 1 fin: the only load on ref
Nmn_clock_n clock_n ref vss vss nmos_lvt nfin=1  $ 1 fin: same
Nmp_clock clock clock_n vdd vdd pmos_lvt nfin=2  $ 2 fins: four pass gates and the delay line
Nmn_clock clock clock_n vss vss nmos_lvt nfin=2  $ 2 fins: same

* Clear pulse
* clear_n goes low four gates after ref falls, once the output flip-flop
* has closed on the flag, and stays low for five gate delays.
Nmp_delay1 delay1 clock vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay1 delay1 clock vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_delay2 delay2 delay1 vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay2 delay2 delay1 vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_delay3 delay3 delay2 vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay3 delay3 delay2 vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_delay4 delay4 delay3 vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay4 delay4 delay3 vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_delay5 delay5 delay4 vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay5 delay5 delay4 vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_delay6 delay6 delay5 vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay6 delay6 delay5 vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_clear_early clear_n delay1 vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_clear_late clear_n delay6 vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_clear_early clear_n delay1 clear_stack vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_clear_late clear_stack delay6 vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* Output flip-flop on the ref fall, master open while ref is high
Nmn_master_pass master clock late_b vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_master_pass master clock_n late_b vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_master_n master_n master vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_master_n master_n master vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_master_keep master_keep master_n vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_master_keep master_keep master_n vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_master_hold master clock_n master_keep vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_master_hold master clock master_keep vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_slave_pass slave clock_n master_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_slave_pass slave clock master_n vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_slave_keep slave_keep phase_ok vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_slave_keep slave_keep phase_ok vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_slave_hold slave clock slave_keep vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_slave_hold slave clock_n slave_keep vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_phase_ok phase_ok slave vdd vdd pmos_lvt nfin=2  $ 2 fins: drives the wire to the logic
Nmn_phase_ok phase_ok slave vss vss nmos_lvt nfin=2  $ 2 fins: same

* Wire loads
Cw_any any vss {cwire}
Cw_any_n any_n vss {cwire}
Cw_any_stack any_stack vss {cwire}
Cw_load_up load_up vss {cwire}
Cw_load_dn load_dn vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_timer_drain timer_drain vss {cwire}
Cw_late_set_n late_set_n vss {cwire}
Cw_late late vss {cwire}
Cw_late_b late_b vss {cwire}
Cw_late_stack late_stack vss {cwire}
Cw_late_b_stack late_b_stack vss {cwire}
Cw_clock_n clock_n vss {cwire}
Cw_clock clock vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay3 delay3 vss {cwire}
Cw_delay4 delay4 vss {cwire}
Cw_delay5 delay5 vss {cwire}
Cw_delay6 delay6 vss {cwire}
Cw_clear_n clear_n vss {cwire}
Cw_clear_stack clear_stack vss {cwire}
Cw_master master vss {cwire}
Cw_master_n master_n vss {cwire}
Cw_master_keep master_keep vss {cwire}
Cw_slave slave vss {cwire}
Cw_slave_keep slave_keep vss {cwire}
.ends phase_window
