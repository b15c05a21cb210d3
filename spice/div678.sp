* TSPC divide-by-6/7/8 and the matching clock-load dummy
.subckt div678 clk nsel0 nsel1 fb vdd vss

* Clock input
* One inverter isolates the ring phase from the flip-flops, whose clock
* charge changes with their state. The ring then sees the same load every
* cycle, and div678_dummy can copy it.
Nmp_clk clkb clk vdd vdd pmos_lvt nfin=2  $ 2 fins: 12 ps edges into nine clock fins at ss
Nmn_clk clkb clk vss vss nmos_lvt nfin=2  $ 2 fins: same drive as the pmos

* Prescaler flop 1, q1 <= not(q2 + q1*skip)
* The clock device sits next to the latch node so that data changing while
* clkb is high cannot share charge onto it.
Nmp_latch1_q2 latch1_pu q2 vdd vdd pmos_lvt nfin=2  $ 2 fins: three pmos in series
Nmp_latch1_q1 latch1_pc q1 latch1_pu vdd pmos_lvt nfin=2  $ 2 fins: three pmos in series
Nmp_latch1_skip latch1_pc skip latch1_pu vdd pmos_lvt nfin=2  $ 2 fins: three pmos in series
Nmp_latch1_clk latch1 clkb latch1_pc vdd pmos_lvt nfin=2  $ 2 fins: three pmos in series
Nmn_latch1_q2 latch1 q2 vss vss nmos_lvt nfin=1  $ 1 fin: one stage-2 gate and wire
Nmn_latch1_q1 latch1 q1 latch1_pd vss nmos_lvt nfin=1  $ 1 fin: a small node, 2.4 GHz at ss
Nmn_latch1_skip latch1_pd skip vss vss nmos_lvt nfin=1  $ 1 fin: same as its series partner
Nmp_pre1 pre1 clkb vdd vdd pmos_lvt nfin=1  $ 1 fin: precharge has half a clock period
Nmn_pre1_data pre1 latch1 pre1_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_pre1_clk pre1_n clkb vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_q1 q1 pre1 vdd vdd pmos_lvt nfin=1  $ 1 fin: drives four gates and q1b
Nmn_q1_clk q1 clkb q1_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_q1_data q1_n pre1 vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* q1 inverted for the second flop
Nmp_q1b q1b q1 vdd vdd pmos_lvt nfin=1  $ 1 fin: one gate pair
Nmn_q1b q1b q1 vss vss nmos_lvt nfin=1  $ 1 fin: one gate pair

* Prescaler flop 2, q2 <= q1
Nmp_latch2_data latch2_pc q1b vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_latch2_clk latch2 clkb latch2_pc vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_latch2_data latch2 q1b vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_pre2 pre2 clkb vdd vdd pmos_lvt nfin=1  $ 1 fin: precharge has half a clock period
Nmn_pre2_data pre2 latch2 pre2_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_pre2_clk pre2_n clkb vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_q2 q2 pre2 vdd vdd pmos_lvt nfin=1  $ 1 fin: drives flop 1 and the toggle clock
Nmn_q2_clk q2 clkb q2_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_q2_data q2_n pre2 vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* Toggle flop on q2 rising
* Its clock phases last up to 4.4 ns (450 MHz, divide by 8), so the pmos
* that leak onto latch3 and pre3 while they float are rvt. With lvt they
* leaked latch3 up far enough at ss to stop the toggle.
Nmp_latch3_data latch3_pc toggle vdd vdd pmos_rvt nfin=1  $ rvt: leakage while latch3 floats
Nmp_latch3_clk latch3 q2 latch3_pc vdd pmos_rvt nfin=1  $ rvt: leakage while latch3 floats
Nmn_latch3_data latch3 toggle vss vss nmos_lvt nfin=1  $ 1 fin lvt: its leakage holds latch3 low
Nmp_pre3 pre3 q2 vdd vdd pmos_rvt nfin=1  $ rvt: leakage while pre3 floats low
Nmn_pre3_data pre3 latch3 pre3_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_pre3_clk pre3_n q2 vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmp_toggle toggle pre3 vdd vdd pmos_lvt nfin=1  $ 1 fin: drives the output buffer and skip
Nmn_toggle_clk toggle q2 toggle_n vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_toggle_data toggle_n pre3 vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* Modulus control, skip = not(nsel1 + nsel0*toggle)
* With skip high the prescaler leaves out one state and divides by 3, with
* skip low it divides by 4, and the toggle flop halves that. For divide by
* 7 skip follows toggle, so fb is high for 4 clocks and low for 3. skip is
* used one prescaler cycle after toggle changes, which leaves 3 clocks of
* margin.
Nmp_skip_sel1 skip_pu nsel1 vdd vdd pmos_lvt nfin=1  $ 1 fin: skip has a whole prescaler cycle to settle
Nmp_skip_sel0 skip nsel0 skip_pu vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_skip_toggle skip toggle skip_pu vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmn_skip_sel1 skip nsel1 vss vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_skip_sel0 skip nsel0 skip_pd vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_skip_toggle skip_pd toggle vss vss nmos_lvt nfin=1  $ 1 fin: minimum

* Output buffer
Nmp_fb fb toggle vdd vdd pmos_lvt nfin=3  $ 3 fins: about 10 ps edges into the PFD, phigen and logic
Nmn_fb fb toggle vss vss nmos_lvt nfin=3  $ 3 fins: same as the pmos

* Wire loads
Cw_clkb clkb vss {cwire}
Cw_latch1_pu latch1_pu vss {cwire}
Cw_latch1_pc latch1_pc vss {cwire}
Cw_latch1 latch1 vss {cwire}
Cw_latch1_pd latch1_pd vss {cwire}
Cw_pre1 pre1 vss {cwire}
Cw_pre1_n pre1_n vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1_n q1_n vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_latch2_pc latch2_pc vss {cwire}
Cw_latch2 latch2 vss {cwire}
Cw_pre2 pre2 vss {cwire}
Cw_pre2_n pre2_n vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2_n q2_n vss {cwire}
Cw_latch3_pc latch3_pc vss {cwire}
Cw_latch3 latch3 vss {cwire}
Cw_pre3 pre3 vss {cwire}
Cw_pre3_n pre3_n vss {cwire}
Cw_toggle toggle vss {cwire}
Cw_toggle_n toggle_n vss {cwire}
Cw_skip_pu skip_pu vss {cwire}
Cw_skip skip vss {cwire}
Cw_skip_pd skip_pd vss {cwire}
.ends div678
