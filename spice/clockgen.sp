* clockgen top level: loop front end, oscillator core and the whole IP

* PFD, phase window, pump, bias and filter
.subckt clockgen_front ref fb phase_ok vctrl vmid preset cp_en icp0 icp1 icp2 icp3 vdd vss
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
xwindow ref up upb dn dnb phase_ok vdd vss phase_window
xcp up upb dn dnb icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd vss cp
xamp vctrl vbuf nbias ibamp vdd vss cp_amp
xbias ibcp ibamp vmid vdd vss bias
xlpf vctrl vmid preset vdd vss lpf

Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_ibcp ibcp vss {cwire}
Cw_ibamp ibamp vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_vbuf vbuf vss {cwire}
.ends clockgen_front

* Input gates of the phase window alone, for runs that leave the window out
* but must load the PFD and ref as it does. Each gate and its first output
* node are copied from phase_window, so the Miller charge on the inputs
* matches. It lives here because sign-off takes only the phase_window
* subcircuit from the cell's file.
.subckt phase_window_inputs ref up upb dn dnb vdd vss
Nmp_any_up any upb vdd vdd pmos_lvt nfin=1  $ copy of phase_window's NAND
Nmp_any_dn any dnb vdd vdd pmos_lvt nfin=1  $ copy of phase_window's NAND
Nmn_any_up any upb any_stack vss nmos_lvt nfin=1  $ copy of phase_window's NAND
Nmn_any_dn any_stack dnb vss vss nmos_lvt nfin=1  $ copy of phase_window's NAND
Nmp_any_n any_n any vdd vdd pmos_lvt nfin=1  $ copy of the NAND's load
Nmn_any_n any_n any vss vss nmos_lvt nfin=1  $ copy of the NAND's load
Nmp_load_up load_up up vdd vdd pmos_lvt nfin=1  $ copy of phase_window's load on up
Nmn_load_up load_up up vss vss nmos_lvt nfin=1  $ copy of phase_window's load on up
Nmp_load_dn load_dn dn vdd vdd pmos_lvt nfin=1  $ copy of phase_window's load on dn
Nmn_load_dn load_dn dn vss vss nmos_lvt nfin=1  $ copy of phase_window's load on dn
Nmp_clock_n clock_n ref vdd vdd pmos_lvt nfin=1  $ copy of phase_window's load on ref
Nmn_clock_n clock_n ref vss vss nmos_lvt nfin=1  $ copy of phase_window's load on ref
Nmp_clock clock clock_n vdd vdd pmos_lvt nfin=2  $ copy of the load on clock_n
Nmn_clock clock clock_n vss vss nmos_lvt nfin=2  $ copy of the load on clock_n
Cw_any any vss {cwire}
Cw_any_n any_n vss {cwire}
Cw_any_stack any_stack vss {cwire}
Cw_load_up load_up vss {cwire}
Cw_load_dn load_dn vss {cwire}
Cw_clock_n clock_n vss {cwire}
Cw_clock clock vss {cwire}
.ends phase_window_inputs

* Clock load of the divider, for the nine ring phases that do not drive it.
* It copies the input inverter of div678 and must follow it.
.subckt div678_dummy clk vdd vss
* A copy of the input inverter into a capacitor that stands for the nine
* clock fins behind it, so the Miller charge on clk matches. Devices with
* drain and source on one net make the operating point singular.
Nmp_load clk_dummy clk vdd vdd pmos_lvt nfin=2  $ copy of the divider's input pmos
Nmn_load clk_dummy clk vss vss nmos_lvt nfin=2  $ copy of the divider's input nmos
Cload clk_dummy vss {0.7f*cscale}  $ 0.7 fF: input charge within 0.2% of the divider at tt
Cw_clk_dummy clk_dummy vss {cwire}
.ends div678_dummy

* Ring, coarse tuning, divider, multiplier and equalizer
* ph0 clocks the divider; the other nine phases carry its dummy so that
* every stage sees the same load. vcoarse is the coarse tail control, held at
* vmid while preset is high.
.subckt clockgen_osc vctrl vmid preset eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd vss
xcoarse vctrl vmid preset vcoarse vdd vss coarse_tune
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vctrl vcoarse veq0 veq1 veq2 veq3 veq4
+ th1 th2 th3 th4 th5 th6 th7 vdd vss ring
xmult ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 pulse0 pulse1 pulse2 pulse3 pulse4 clkout vdd vss mult
xeq pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd vss equalizer
xdiv ph0 nsel0 nsel1 fb vdd vss div678
xdummy1 ph1 vdd vss div678_dummy
xdummy2 ph2 vdd vss div678_dummy
xdummy3 ph3 vdd vss div678_dummy
xdummy4 ph4 vdd vss div678_dummy
xdummy5 ph5 vdd vss div678_dummy
xdummy6 ph6 vdd vss div678_dummy
xdummy7 ph7 vdd vss div678_dummy
xdummy8 ph8 vdd vss div678_dummy
xdummy9 ph9 vdd vss div678_dummy

Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
Cw_ph8 ph8 vss {cwire}
Cw_ph9 ph9 vss {cwire}
Cw_pulse0 pulse0 vss {cwire}
Cw_pulse1 pulse1 vss {cwire}
Cw_pulse2 pulse2 vss {cwire}
Cw_pulse3 pulse3 vss {cwire}
Cw_pulse4 pulse4 vss {cwire}
Cw_veq0 veq0 vss {cwire}
Cw_veq1 veq1 vss {cwire}
Cw_veq2 veq2 vss {cwire}
Cw_veq3 veq3 vss {cwire}
Cw_veq4 veq4 vss {cwire}
Cw_vcoarse vcoarse vss {cwire}
.ends clockgen_osc

* Whole IP
.subckt clockgen ref fb phase_ok clkout nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7
+ icp0 icp1 icp2 icp3 preset cp_en eq_en vdd vss
xfront ref fb phase_ok vctrl vmid preset cp_en icp0 icp1 icp2 icp3 vdd vss clockgen_front
xosc vctrl vmid preset eq_en nsel0 nsel1 th1 th2 th3 th4 th5 th6 th7 fb clkout vdd vss clockgen_osc

Cw_vctrl vctrl vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_fb fb vss {cwire}
Cw_phase_ok phase_ok vss {cwire}
.ends clockgen
