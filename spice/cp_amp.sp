* Idle-branch amplifier, closing a unity-gain loop through the pump's down source
.subckt cp_amp vin vbuf nbias ibias vdd vss

* Bias
* The bias block sinks ibias, so the tails are set from a pmos diode.
Nbias_p ibias ibias vdd vdd pmos_lvt nfin=2  $ 2 fins: 2.9 uA from the bias block
Nbias_leg n_gate ibias vdd vdd pmos_lvt nfin=2  $ 1:1 copy into the nmos tail diode
Nbias_n n_gate n_gate vss vss nmos_lvt nfin=2  $ diode for the nmos tail

* Nmos input half
Nn_sense n_diode vbuf n_tail vss nmos_lvt nfin=2  $ lvt pair: works from about 0.25 V up
Nn_ref nbias vin n_tail vss nmos_lvt nfin=2  $ same as the sense side
Nn_tail n_tail n_gate vss vss nmos_lvt nfin=2  $ 1:1, 2.9 uA: twice the down-source diode's current
Nn_diode n_diode n_diode vdd vdd pmos_lvt nfin=1  $ 1 fin: n_diode near nbias
Nn_mirror nbias n_diode vdd vdd pmos_lvt nfin=1  $ same as its diode

* Pmos input half
* An rvt pair keeps p_tail well above nbias at the bottom of the window.
Np_sense p_diode vbuf p_tail vdd pmos_rvt nfin=2  $ rvt pair: works up to about 0.3 V at ss
Np_ref nbias vin p_tail vdd pmos_rvt nfin=2  $ same as the sense side
Np_tail p_tail ibias vdd vdd pmos_lvt nfin=2  $ 1:1, same as the nmos tail
Np_diode p_diode p_diode vss vss nmos_rvt nfin=1  $ rvt: p_diode near nbias, for low systematic offset
Np_mirror nbias p_diode vss vss nmos_rvt nfin=1  $ same as its diode

* Idle-branch capacitor, the dominant pole of the loop
Cbuf vbuf vss {2p*cscale}

* Wire loads
Cw_n_gate n_gate vss {cwire}
Cw_n_diode n_diode vss {cwire}
Cw_n_tail n_tail vss {cwire}
Cw_p_diode p_diode vss {cwire}
Cw_p_tail p_tail vss {cwire}
.ends cp_amp
