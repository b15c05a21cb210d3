* Tri-state PFD, two dynamic flip-flops with a shared delayed reset
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref flip-flop
* up_arm may only precharge once up_n is back high (up_early low), since a
* reset that ended while ref was low otherwise left up_n half way. up_arm
* and up_n are dynamic for up to half a reference period and drift by less
* than 20 mV in that time at ss and 125 C.
Nmp_up_done up_done up_early vdd vdd pmos_lvt nfin=1  $ 1 fin: precharge has half a reference period
Nmp_up_pre up_pre reset up_done vdd pmos_lvt nfin=1  $ 1 fin: same
Nmp_up_arm up_arm ref up_pre vdd pmos_rvt nfin=1  $ rvt: little leakage onto up_arm while it floats low
Nmn_up_arm up_arm reset vss vss nmos_lvt nfin=1  $ 1 fin: clears up_arm early in the reset pulse
Nmp_up_set up_n up_arm vdd vdd pmos_lvt nfin=1  $ 1 fin: restores up_n within the reset pulse
Nmn_up_ref up_n ref up_stack vss nmos_lvt nfin=2  $ 2 fins: next to up_n, so up_arm rising shares no charge onto it
Nmn_up_set up_stack up_arm vss vss nmos_lvt nfin=2  $ 2 fins: same as its series partner

* fb flip-flop
Nmp_dn_done dn_done dn_early vdd vdd pmos_lvt nfin=1  $ same as the ref flip-flop
Nmp_dn_pre dn_pre reset dn_done vdd pmos_lvt nfin=1  $ same as the ref flip-flop
Nmp_dn_arm dn_arm fb dn_pre vdd pmos_rvt nfin=1  $ same as the ref flip-flop
Nmn_dn_arm dn_arm reset vss vss nmos_lvt nfin=1  $ same as the ref flip-flop
Nmp_dn_set dn_n dn_arm vdd vdd pmos_lvt nfin=1  $ same as the ref flip-flop
Nmn_dn_fb dn_n fb dn_stack vss nmos_lvt nfin=2  $ same as the ref flip-flop
Nmn_dn_set dn_stack dn_arm vss vss nmos_lvt nfin=2  $ same as the ref flip-flop

* Reset, when both are set or while en is low
* Two inverters after the gate hold the reset back so that both pump
* switches are fully on (overlap 35 ps at ff, 64 ps at ss).
Nmp_reset_up reset_pu up_n vdd vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_reset_dn reset_gate dn_n reset_pu vdd pmos_lvt nfin=1  $ 1 fin: minimum
Nmp_reset_en reset_gate en vdd vdd pmos_lvt nfin=1  $ 1 fin: en is static
Nmn_reset_up reset_gate up_n reset_pd vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_reset_dn reset_gate dn_n reset_pd vss nmos_lvt nfin=1  $ 1 fin: minimum
Nmn_reset_en reset_pd en vss vss nmos_lvt nfin=1  $ 1 fin: en is static
Nmp_delay reset_delay reset_gate vdd vdd pmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmn_delay reset_delay reset_gate vss vss nmos_lvt nfin=1  $ 1 fin: delay, not drive
Nmp_reset reset reset_delay vdd vdd pmos_lvt nfin=1  $ 1 fin: four gates of 1 fin
Nmn_reset reset reset_delay vss vss nmos_lvt nfin=1  $ 1 fin: four gates of 1 fin

* up and upb
* upb goes through two inverters and up through a pass gate and one
* inverter, so the two cross within 3 ps of each other.
Nmp_up_early up_early up_n vdd vdd pmos_lvt nfin=2  $ 2 fins: matches the pass-gate path
Nmn_up_early up_early up_n vss vss nmos_lvt nfin=2  $ 2 fins: matches the pass-gate path
Nmp_upb upb up_early vdd vdd pmos_lvt nfin=4  $ 4 fins: 5 ps edges into the 12-fin pump switch
Nmn_upb upb up_early vss vss nmos_lvt nfin=4  $ 4 fins: same
Nmp_up_pass up_pass vss up_n vdd pmos_lvt nfin=1  $ 1 fin: delay equal to one inverter
Nmn_up_pass up_pass vdd up_n vss nmos_lvt nfin=1  $ 1 fin: delay equal to one inverter
Nmp_up up up_pass vdd vdd pmos_lvt nfin=4  $ 4 fins: 5 ps edges into the 12-fin pump switch
Nmn_up up up_pass vss vss nmos_lvt nfin=4  $ 4 fins: same

* dn and dnb
Nmp_dn_early dn_early dn_n vdd vdd pmos_lvt nfin=2  $ same as the up side
Nmn_dn_early dn_early dn_n vss vss nmos_lvt nfin=2  $ same as the up side
Nmp_dnb dnb dn_early vdd vdd pmos_lvt nfin=4  $ same as the up side, so both flip-flops see equal loads
Nmn_dnb dnb dn_early vss vss nmos_lvt nfin=4  $ same as the up side
Nmp_dn_pass dn_pass vss dn_n vdd pmos_lvt nfin=1  $ same as the up side
Nmn_dn_pass dn_pass vdd dn_n vss nmos_lvt nfin=1  $ same as the up side
Nmp_dn dn dn_pass vdd vdd pmos_lvt nfin=4  $ same as the up side
Nmn_dn dn dn_pass vss vss nmos_lvt nfin=4  $ same as the up side

* Wire loads
Cw_up_done up_done vss {cwire}
Cw_up_pre up_pre vss {cwire}
Cw_up_arm up_arm vss {cwire}
Cw_up_n up_n vss {cwire}
Cw_up_stack up_stack vss {cwire}
Cw_up_early up_early vss {cwire}
Cw_up_pass up_pass vss {cwire}
Cw_dn_done dn_done vss {cwire}
Cw_dn_pre dn_pre vss {cwire}
Cw_dn_arm dn_arm vss {cwire}
Cw_dn_n dn_n vss {cwire}
Cw_dn_stack dn_stack vss {cwire}
Cw_dn_early dn_early vss {cwire}
Cw_dn_pass dn_pass vss {cwire}
Cw_reset_pu reset_pu vss {cwire}
Cw_reset_pd reset_pd vss {cwire}
Cw_reset_gate reset_gate vss {cwire}
Cw_reset_delay reset_delay vss {cwire}
Cw_reset reset vss {cwire}
.ends pfd
