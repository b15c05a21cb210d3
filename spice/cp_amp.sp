* Idle-branch amplifier, closing a unity-gain loop through the pump's down source
.subckt cp_amp vin vbuf nbias ibias vdd vss

* Bias
Nbias_in ibias ibias vss vss nmos_lvt nfin=2  $ 2 fins: 1.3 uA a fin from the bias block
Nbias_leg pbias ibias vss vss nmos_lvt nfin=2  $ 1:1 copy into the pmos bias
Nbias_p pbias pbias vdd vdd pmos_lvt nfin=2  $ diode for the pmos tail, 1:2

* Nmos input half
Nn_sense n_diode vbuf n_tail vss nmos_lvt nfin=2  $ lvt pair: works from about 0.25 V up
Nn_ref nbias vin n_tail vss nmos_lvt nfin=2  $ same as the sense side
Nn_tail n_tail ibias vss vss nmos_lvt nfin=4  $ 5.2 uA: trim range and gain
Nn_diode n_diode n_diode vdd vdd pmos_lvt nfin=1  $ 1 fin: n_diode near nbias
Nn_mirror nbias n_diode vdd vdd pmos_lvt nfin=1  $ same as its diode

* Pmos input half
* An rvt pair keeps p_tail well above nbias at the bottom of the window.
Np_sense p_diode vbuf p_tail vdd pmos_rvt nfin=2  $ rvt pair: works up to about 0.3 V at ss
Np_ref nbias vin p_tail vdd pmos_rvt nfin=2  $ same as the sense side
Np_tail p_tail pbias vdd vdd pmos_lvt nfin=4  $ 5.2 uA: trim range and gain
Np_diode p_diode p_diode vss vss nmos_rvt nfin=1  $ rvt: p_diode near nbias, for low systematic offset
Np_mirror nbias p_diode vss vss nmos_rvt nfin=1  $ same as its diode

* Idle-branch capacitor, the dominant pole of the loop
Cbuf vbuf vss {2p*cscale}

* Wire loads
Cw_pbias pbias vss {cwire}
Cw_n_diode n_diode vss {cwire}
Cw_n_tail n_tail vss {cwire}
Cw_p_diode p_diode vss {cwire}
Cw_p_tail p_tail vss {cwire}
.ends cp_amp
