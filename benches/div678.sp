div678: divide ratio at 450 MHz and 1.6 GHz, input charge against the dummy, start-up
.include $ROOT/spice/div678.sp
.include $ROOT/spice/clockgen.sp
.include $ROOT/spice/pfd.sp

.param fclk=1.6g sel0=0 sel1=0 tedge=30p ramp=1 state=0 mid=0
.param tclk={1/fclk}

* Supply and select
* ramp=1 brings the supply up from zero with every node at 0 V. ramp=0
* starts with the supply up and the flip-flops in the state set below.
Vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 0.2n {vdd})
Vsel0 nsel0 0 {sel0*vdd}
Vsel1 nsel1 0 {sel1*vdd}

* Ring phase
* 30 ps source edges through 3 kOhm into 5 fF give 27 ps edges (20 to 80%), like
* a ring output. The 0 V sources measure the charge into each load.
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src phase 3k
Cphase phase 0 5f
Vsense phase clk 0
Vclk_dummy dummy_src 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk_dummy dummy_src dummy_phase 3k
Cdummy_phase dummy_phase 0 5f
Vsense_dummy dummy_phase dummy_clk 0

Xdivider clk nsel0 nsel1 fb vdd 0 div678
Xdummy dummy_clk vdd 0 div678_dummy

* fb loads
* The PFD is the real one, its outputs loaded like the pump switches.
* phigen and the control logic are represented by input inverters of 2
* and 1 fins.
Cw_fb fb 0 {cwire}
Vref ref 0 0
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Nphigen_p phigen_in fb vdd vdd pmos_lvt nfin=2
Nphigen_n phigen_in fb 0 0 nmos_lvt nfin=2
Cw_phigen_in phigen_in 0 {cwire}
Nlogic_p logic_in fb vdd vdd pmos_lvt nfin=1
Nlogic_n logic_in fb 0 0 nmos_lvt nfin=1
Cw_logic_in logic_in 0 {cwire}

* Start state
* Bit k of state sets the k-th node below to 0 or vdd, and mid=1 puts every
* node at vdd/2.
.ic v(xdivider.q1)={vdd*(mid/2 + (1-mid)*(floor(state/1) - 2*floor(state/2)))}
.ic v(xdivider.q2)={vdd*(mid/2 + (1-mid)*(floor(state/2) - 2*floor(state/4)))}
.ic v(xdivider.toggle)={vdd*(mid/2 + (1-mid)*(floor(state/4) - 2*floor(state/8)))}
.ic v(xdivider.latch1)={vdd*(mid/2 + (1-mid)*(floor(state/8) - 2*floor(state/16)))}
.ic v(xdivider.pre1)={vdd*(mid/2 + (1-mid)*(floor(state/16) - 2*floor(state/32)))}
.ic v(xdivider.latch2)={vdd*(mid/2 + (1-mid)*(floor(state/32) - 2*floor(state/64)))}
.ic v(xdivider.pre2)={vdd*(mid/2 + (1-mid)*(floor(state/64) - 2*floor(state/128)))}
.ic v(xdivider.latch3)={vdd*(mid/2 + (1-mid)*(floor(state/128) - 2*floor(state/256)))}
.ic v(xdivider.pre3)={vdd*(mid/2 + (1-mid)*(floor(state/256) - 2*floor(state/512)))}
.ic v(xdivider.skip)={vdd*(mid/2 + (1-mid)*(floor(state/512) - 2*floor(state/1024)))}

.control
option klu method=trap

set tags = ( 6_450 7_450 8_450 6_1600 7_1600 8_1600 )
set freqs = ( 450e6 450e6 450e6 1.6e9 1.6e9 1.6e9 )
set sel0s = ( 0 1 0 0 1 0 )
set sel1s = ( 0 0 1 0 0 1 )
let ratios = vector(6)
let cin_worst_pct = 0
let ratio_spread = 0
let cin_div_ff = 0
let cin_dummy_ff = 0
let starts = 0
let start_fail = 0

* Ratio and input charge, from a cold supply
* Each ratio is the number of clock periods between fb rising edges, taken
* over fb periods 3 to 7. The input charge is summed over eight rising
* edges late in the run. The step is capped at 5 ps and 2 ps in the start
* runs, because longer steps across the sub-picosecond nodes of the
* flip-flops made ngspice stop with a timestep too small.
let case = 1
while case <= 6
  alterparam fclk = $freqs[$&case]
  alterparam sel0 = $sel0s[$&case]
  alterparam sel1 = $sel1s[$&case]
  alterparam ramp = 1
  alterparam state = 0
  alterparam mid = 0
  reset
  option klu method=trap
  let period = 1/$freqs[$&case]
  let tstop = 64*period
  let tmax = period/250
  if tmax > 5p
    let tmax = 5p
  end
  tran 1p $&tstop 0 $&tmax uic
  let tend = time[length(time)-1]
  if tend < tstop*0.999
    echo "Error: run $tags[$&case] stopped at $&tend"
  end
  let vhalf = 0.5*v(vdd)[length(v(vdd))-1]

  let shortest = 1e9
  let longest = 0
  let sum = 0
  let edge = 3
  while edge < 7
    let ta = -1
    let tb = -1
    meas tran ta when v(fb)=$&vhalf rise=$&edge
    let next = edge + 1
    meas tran tb when v(fb)=$&vhalf rise=$&next
    let count = (tb - ta)/period
    if ta < 0
      let count = 0
    end
    if tb < 0
      let count = 0
    end
    let sum = sum + count
    if count < shortest
      let shortest = count
    end
    if count > longest
      let longest = count
    end
    let edge = edge + 1
  end
  let ratios[case-1] = sum/4
  if longest - shortest > ratio_spread
    let ratio_spread = longest - shortest
  end

  let qdiv = 0
  let qdummy = 0
  let cycle = 50
  while cycle < 58
    let ta = period/2 + cycle*period - 5p
    let tb = ta + period/2
    meas tran qa integ i(vsense) from=$&ta to=$&tb
    meas tran qb integ i(vsense_dummy) from=$&ta to=$&tb
    let qdiv = qdiv + qa
    let qdummy = qdummy + qb
    let cycle = cycle + 1
  end
  let mismatch = 100*abs(qdummy/qdiv - 1)
  if mismatch > cin_worst_pct
    let cin_worst_pct = mismatch
  end
  if case = 5
    let cin_div_ff = qdiv/8/(2*vhalf)*1e15
    let cin_dummy_ff = qdummy/8/(2*vhalf)*1e15
  end
  let case = case + 1
end

* Start-up from set states, supply already up, divide by 7 at 1.6 GHz
alterparam fclk = 1.6e9
alterparam sel0 = 1
alterparam sel1 = 0
alterparam ramp = 0
let period = 1/1.6e9
let tstop = 48*period
foreach pattern 0 1023 341 682 819 204 455 1 0
  alterparam state = $pattern
  alterparam mid = 0
  if starts = 8
    alterparam mid = 1
  end
  reset
  option klu method=trap
  tran 1p $&tstop 0 2p uic
  let tend = time[length(time)-1]
  if tend < tstop*0.999
    echo "Error: start from state $pattern stopped at $&tend"
  end
  let vhalf = 0.5*v(vdd)[length(v(vdd))-1]
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(fb)=$&vhalf rise=3
  meas tran tb when v(fb)=$&vhalf rise=4
  meas tran tc when v(fb)=$&vhalf rise=5
  let first = (tb - ta)/period
  let second = (tc - tb)/period
  if ta < 0 | tb < 0 | tc < 0
    let first = 0
  end
  if abs(first - 7) > 0.1 | abs(second - 7) > 0.1
    let start_fail = start_fail + 1
  end
  let starts = starts + 1
end

let r = ratios[0]
echo "ratio6_450 = $&r"
let r = ratios[1]
echo "ratio7_450 = $&r"
let r = ratios[2]
echo "ratio8_450 = $&r"
let r = ratios[3]
echo "ratio6_1600 = $&r"
let r = ratios[4]
echo "ratio7_1600 = $&r"
let r = ratios[5]
echo "ratio8_1600 = $&r"
echo "ratio_spread = $&ratio_spread"
echo "cin_div_ff = $&cin_div_ff"
echo "cin_dummy_ff = $&cin_dummy_ff"
echo "cin_mismatch_pct = $&cin_worst_pct"
echo "start_runs = $&starts"
echo "start_fail = $&start_fail"
.endc
.end
