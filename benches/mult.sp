Multiplier bench, edge detectors to clock spine on ten source-driven ring phases
.include $ROOT/spice/edge_det.sp
.include $ROOT/spice/pulse_comb.sp
.include $ROOT/spice/outbuf.sp
.include $ROOT/spice/mult.sp

.param ring_period=1n edge=25p
.param phase_step={ring_period/10}
.param width={ring_period/2-edge}

Vsupply vdd 0 {vdd}
Vground vss 0 0

* Ring phases
* ph(k+5) is driven as the inverse of ph(k), so every detector starts in a
* valid state.
Vdrive0 drive0 vss PULSE(0 {vdd} {0*phase_step} {edge} {edge} {width} {ring_period})
Vdrive1 drive1 vss PULSE(0 {vdd} {1*phase_step} {edge} {edge} {width} {ring_period})
Vdrive2 drive2 vss PULSE(0 {vdd} {2*phase_step} {edge} {edge} {width} {ring_period})
Vdrive3 drive3 vss PULSE(0 {vdd} {3*phase_step} {edge} {edge} {width} {ring_period})
Vdrive4 drive4 vss PULSE(0 {vdd} {4*phase_step} {edge} {edge} {width} {ring_period})
Vdrive5 drive5 vss PULSE({vdd} 0 {0*phase_step} {edge} {edge} {width} {ring_period})
Vdrive6 drive6 vss PULSE({vdd} 0 {1*phase_step} {edge} {edge} {width} {ring_period})
Vdrive7 drive7 vss PULSE({vdd} 0 {2*phase_step} {edge} {edge} {width} {ring_period})
Vdrive8 drive8 vss PULSE({vdd} 0 {3*phase_step} {edge} {edge} {width} {ring_period})
Vdrive9 drive9 vss PULSE({vdd} 0 {4*phase_step} {edge} {edge} {width} {ring_period})
Rdrive0 drive0 ph0 {1k*rscale}
Rdrive1 drive1 ph1 {1k*rscale}
Rdrive2 drive2 ph2 {1k*rscale}
Rdrive3 drive3 ph3 {1k*rscale}
Rdrive4 drive4 ph4 {1k*rscale}
Rdrive5 drive5 ph5 {1k*rscale}
Rdrive6 drive6 ph6 {1k*rscale}
Rdrive7 drive7 ph7 {1k*rscale}
Rdrive8 drive8 ph8 {1k*rscale}
Rdrive9 drive9 ph9 {1k*rscale}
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

Xmult ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 pulse0 pulse1 pulse2 pulse3 pulse4 clkout vdd vss mult

* DVVC input stand-in
* Each pulse drives two DVVC inputs. Until the DVVC netlist exists, each input
* is an inverter of 6 fins (about 0.7 fF).
.subckt dvvc_input in vdd vss
Nmp sense in vdd vdd pmos_lvt nfin=6
Nmn sense in vss vss nmos_lvt nfin=6
Cw_sense sense vss {cwire}
.ends dvvc_input

Xload0a pulse0 vdd vss dvvc_input
Xload0b pulse0 vdd vss dvvc_input
Xload1a pulse1 vdd vss dvvc_input
Xload1b pulse1 vdd vss dvvc_input
Xload2a pulse2 vdd vss dvvc_input
Xload2b pulse2 vdd vss dvvc_input
Xload3a pulse3 vdd vss dvvc_input
Xload3b pulse3 vdd vss dvvc_input
Xload4a pulse4 vdd vss dvvc_input
Xload4b pulse4 vdd vss dvvc_input
Cw_pulse0 pulse0 vss {cwire}
Cw_pulse1 pulse1 vss {cwire}
Cw_pulse2 pulse2 vss {cwire}
Cw_pulse3 pulse3 vss {cwire}
Cw_pulse4 pulse4 vss {cwire}

* Clock spine
Cspine clkout vss {200f*cscale}

.control
* Ring at 1.0 GHz, then 750 MHz
foreach ratio 8 6
  let ring_period = 1/($ratio*125e6)
  alterparam ring_period=$&ring_period
  reset
  * reset drops the solver option, so KLU is chosen again for every run
  option klu

  * The outbuf supply current is the sum of its PMOS channel currents, because
  * it shares vdd with the rest of mult. Over whole cycles the sum of every
  * PMOS in mult agrees with i(vsupply) within about 1% at tt.
  save v(clkout) v(vdd) i(vsupply)
  save @n.xmult.xbuffer.nmp1[ids] @n.xmult.xbuffer.nmp2[ids] @n.xmult.xbuffer.nmp3[ids] @n.xmult.xbuffer.nmp4[ids]

  * Three ring cycles to settle, ten measured
  let window_start = 3*ring_period
  let window_stop = 13*ring_period
  let sim_stop = window_stop + ring_period/2
  tran 0.5p $&sim_stop 0 1p

  let time_reached = time[length(time)-1]
  if time_reached < sim_stop*0.999
    echo "Error: transient stopped at $&time_reached"
  end

  * Output edges
  let half = v(vdd)[0]/2
  let edges = 51
  let rises = vector(edges)
  let falls = vector(edges - 1)
  let index = 0
  while index < edges
    let crossing = -1
    meas tran crossing trig at=0 targ v(clkout) val=$&half rise=$&index+1 td=$&window_start
    let rises[index] = crossing
    if index < edges - 1
      let rise_time = crossing
      let crossing = -1
      meas tran crossing trig at=0 targ v(clkout) val=$&half fall=1 td=$&rise_time
      let falls[index] = crossing
    end
    let index = index + 1
  end
  if vecmin(rises) < 0 | vecmin(falls) < 0
    echo "Error: missing clkout edge"
  end

  * Duty and period, cycle by cycle
  let cycles = edges - 1
  let periods = rises[1,cycles] - rises[0,cycles-1]
  let duty = (falls - rises[0,cycles-1]) / periods

  * Mean of each of the five output periods
  let period_mean = vector(5)
  let slot = 0
  while slot < 5
    let total = 0
    let index = slot
    while index < cycles
      let total = total + periods[index]
      let index = index + 5
    end
    let period_mean[slot] = total / (cycles/5)
    let slot = slot + 1
  end

  * Supply currents
  let supply_current = 1
  meas tran supply_current avg i(vsupply) from=$&window_start to=$&window_stop
  let buffer_current = -(@n.xmult.xbuffer.nmp1[ids] + @n.xmult.xbuffer.nmp2[ids] + @n.xmult.xbuffer.nmp3[ids] + @n.xmult.xbuffer.nmp4[ids])
  let outbuf_current = -1
  meas tran outbuf_current avg buffer_current from=$&window_start to=$&window_stop
  if supply_current > 0 | outbuf_current < 0
    echo "Error: supply current not measured"
  end

  let output_mhz = 1e-6*cycles/(rises[cycles]-rises[0])
  let duty_min_pct = 100*vecmin(duty)
  let duty_max_pct = 100*vecmax(duty)
  let comb_spread_ps = 1e12*(vecmax(period_mean) - vecmin(period_mean))
  let mult_power_mw = -1e3*supply_current*v(vdd)[0]
  let outbuf_power_mw = 1e3*outbuf_current*v(vdd)[0]

  if $ratio = 8
    set tag = ""
  else
    set tag = "_n$ratio"
  end
  echo "output_mhz$tag = $&output_mhz"
  echo "duty_min_pct$tag = $&duty_min_pct"
  echo "duty_max_pct$tag = $&duty_max_pct"
  echo "comb_spread_ps$tag = $&comb_spread_ps"
  echo "mult_power_mw$tag = $&mult_power_mw"
  echo "outbuf_power_mw$tag = $&outbuf_power_mw"
end
.endc
.end
