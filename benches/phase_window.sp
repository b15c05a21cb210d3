phase_window: threshold of the up and dn pulse width, output timing and power
.include $ROOT/spice/phase_window.sp

.param width=1n side=0
.param tref=8n tedge=20p tstart=1n treset=60p tpump=30p tpulse_edge=5p

* Widths of the test cycle
* side=0 puts the test pulse on up, side=1 on dn. Both pulses end
* together, as the PFD's reset ends them, and the other one lasts treset.
.param wup={side*treset + (1-side)*width}
.param wdn={(1-side)*treset + side*width}
.param tend_a={tstart + tpump + treset}
.param tend_b={tstart + tref + tpump + wup}
.param tend_c={tstart + 2*tref + tpump + treset}

Vsupply vdd 0 {vdd}

* Reference, 125 MHz through 1 kOhm with 20 ps edges
Vref ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_src ref 1k
Cw_ref ref 0 {cwire}

* Pump pulses
* Cycles A and C carry the reset pulse on both sides, as in lock, and cycle
* B the test pulse. Edges are 5 ps, like the PFD's outputs.
Vup up 0 pwl(0 0
+ {tend_a-treset-tpulse_edge/2} 0 {tend_a-treset+tpulse_edge/2} {vdd}
+ {tend_a-tpulse_edge/2} {vdd} {tend_a+tpulse_edge/2} 0
+ {tend_b-wup-tpulse_edge/2} 0 {tend_b-wup+tpulse_edge/2} {vdd}
+ {tend_b-tpulse_edge/2} {vdd} {tend_b+tpulse_edge/2} 0
+ {tend_c-treset-tpulse_edge/2} 0 {tend_c-treset+tpulse_edge/2} {vdd}
+ {tend_c-tpulse_edge/2} {vdd} {tend_c+tpulse_edge/2} 0)
Vupb upb 0 pwl(0 {vdd}
+ {tend_a-treset-tpulse_edge/2} {vdd} {tend_a-treset+tpulse_edge/2} 0
+ {tend_a-tpulse_edge/2} 0 {tend_a+tpulse_edge/2} {vdd}
+ {tend_b-wup-tpulse_edge/2} {vdd} {tend_b-wup+tpulse_edge/2} 0
+ {tend_b-tpulse_edge/2} 0 {tend_b+tpulse_edge/2} {vdd}
+ {tend_c-treset-tpulse_edge/2} {vdd} {tend_c-treset+tpulse_edge/2} 0
+ {tend_c-tpulse_edge/2} 0 {tend_c+tpulse_edge/2} {vdd})
Vdn dn 0 pwl(0 0
+ {tend_a-treset-tpulse_edge/2} 0 {tend_a-treset+tpulse_edge/2} {vdd}
+ {tend_a-tpulse_edge/2} {vdd} {tend_a+tpulse_edge/2} 0
+ {tend_b-wdn-tpulse_edge/2} 0 {tend_b-wdn+tpulse_edge/2} {vdd}
+ {tend_b-tpulse_edge/2} {vdd} {tend_b+tpulse_edge/2} 0
+ {tend_c-treset-tpulse_edge/2} 0 {tend_c-treset+tpulse_edge/2} {vdd}
+ {tend_c-tpulse_edge/2} {vdd} {tend_c+tpulse_edge/2} 0)
Vdnb dnb 0 pwl(0 {vdd}
+ {tend_a-treset-tpulse_edge/2} {vdd} {tend_a-treset+tpulse_edge/2} 0
+ {tend_a-tpulse_edge/2} 0 {tend_a+tpulse_edge/2} {vdd}
+ {tend_b-wdn-tpulse_edge/2} {vdd} {tend_b-wdn+tpulse_edge/2} 0
+ {tend_b-tpulse_edge/2} 0 {tend_b+tpulse_edge/2} {vdd}
+ {tend_c-treset-tpulse_edge/2} {vdd} {tend_c-treset+tpulse_edge/2} 0
+ {tend_c-tpulse_edge/2} 0 {tend_c+tpulse_edge/2} {vdd})

Xwindow ref up upb dn dnb phase_ok vdd 0 phase_window

* The flag latch and the output flip-flop start cleared, so cycle A is
* judged from a known state.
.ic v(xwindow.late)=0 v(xwindow.slave)=0

* Logic input, a 1-fin inverter like the synchroniser's first flop
Nmp_logic logic_in phase_ok vdd vdd pmos_lvt nfin=1
Nmn_logic logic_in phase_ok 0 0 nmos_lvt nfin=1
Cw_phase_ok phase_ok 0 {cwire}
Cw_logic_in logic_in 0 {cwire}

.control
option method=trap

* Every vector is made here, before the first run, so that later runs
* still find it: a vector made after a tran belongs to that run's plot.
set widths = ( 0.1n 0.6n 0.8n 1.2n 1.5n 3.0n )
let width_values = vector(6)*0
let width_values[0] = 0.1n
let width_values[1] = 0.6n
let width_values[2] = 0.8n
let width_values[3] = 1.2n
let width_values[4] = 1.5n
let width_values[5] = 3.0n
let late = vector(12)*0
let thresholds = vector(2)*0
let failures = 0
let runs = 0
let lock_late = 0
let unclean = 0
let power_uw = -1
let output_delay_ps = -1
let lock_ramp_mv = -1
let vhalf = 0
let index = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let flagged = 0

* Fixed widths, up then dn
foreach s 0 1
  let index = 0
  foreach w $widths
    alterparam side = $s
    alterparam width = $w
    reset
    option method=trap
    tran 1p 25n 0 5p
    let runs = runs + 1
    let vhalf = 0.5*v(vdd)[0]
    if time[length(time)-1] < 24.99n
      echo "Error: run at side $s, width $w stopped early"
      let failures = failures + 1
    end

    let va = -1
    let vb = -1
    let vc = -1
    meas tran va find v(phase_ok) at=8.9n
    meas tran vb find v(phase_ok) at=16.9n
    meas tran vc find v(phase_ok) at=24.9n
    if va < 0 | vb < 0 | vc < 0
      echo "Error: phase_ok not sampled at side $s, width $w"
      let failures = failures + 1
    end
    let unclean = unclean + ((va gt 0.2*vhalf) and (va lt 1.8*vhalf))
    let unclean = unclean + ((vb gt 0.2*vhalf) and (vb lt 1.8*vhalf))
    let unclean = unclean + ((vc gt 0.2*vhalf) and (vc lt 1.8*vhalf))
    let lock_late = lock_late + (va lt vhalf) + (vc lt vhalf)
    let late[6*$s + index] = vb lt vhalf

    * Power over the lock-like cycle C, timer peak after a reset pulse
    if $s = 0 & index = 0
      let ramp_peak = -1
      meas tran ramp_peak max v(xwindow.ramp) from=1n to=2n
      if ramp_peak < 0
        echo "Error: timer peak not measured"
        let failures = failures + 1
      end
      let lock_ramp_mv = ramp_peak*1e3
      let supply_avg = 1
      meas tran supply_avg avg i(vsupply) from=17n to=25n
      if supply_avg > 0
        echo "Error: supply current not measured"
        let failures = failures + 1
      end
      let power_uw = -supply_avg*2*vhalf*1e6
    end

    * Output delay from the ref fall after the longest pulse
    if $s = 0 & index = 5
      let ok_fall = -1
      meas tran ok_fall when v(phase_ok)=$&vhalf fall=1 from=13n
      if ok_fall < 0
        echo "Error: phase_ok did not fall after the 3 ns pulse"
        let failures = failures + 1
      end
      let output_delay_ps = (ok_fall - 13.01n)*1e12
    end
    let index = index + 1
  end
end

* Threshold by bisection between the fixed widths around it
* These runs stop after the sample of cycle B.
foreach s 0 1
  let low = -1
  let high = -1
  let index = 0
  while index < 6
    if late[6*$s + index] = 0
      if high < 0
        let low = width_values[index]
      end
    else
      if high < 0
        let high = width_values[index]
      end
    end
    let index = index + 1
  end
  if low < 0 | high < 0
    echo "Error: the fixed widths do not bracket the threshold on side $s"
    let failures = failures + 1
    let low = 0.1n
    let high = 3n
  end

  let step = 0
  while step < 7
    let middle = (low + high)/2
    alterparam side = $s
    alterparam width = $&middle
    reset
    option method=trap
    tran 1p 17n 0 5p
    let runs = runs + 1
    if time[length(time)-1] < 16.99n
      echo "Error: bisection run stopped early"
      let failures = failures + 1
    end
    let vb = -1
    meas tran vb find v(phase_ok) at=16.9n
    if vb < 0
      echo "Error: phase_ok not sampled in the bisection"
      let failures = failures + 1
    end
    if vb < vhalf
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let thresholds[$s] = (low + high)/2*1e9
end

* Figures
let flagged = late[0]
echo "late_up_100ps = $&flagged"
let flagged = late[1]
echo "late_up_600ps = $&flagged"
let flagged = late[2]
echo "late_up_800ps = $&flagged"
let flagged = late[3]
echo "late_up_1200ps = $&flagged"
let flagged = late[4]
echo "late_up_1500ps = $&flagged"
let flagged = late[5]
echo "late_up_3000ps = $&flagged"
let flagged = late[6]
echo "late_dn_100ps = $&flagged"
let flagged = late[7]
echo "late_dn_600ps = $&flagged"
let flagged = late[8]
echo "late_dn_800ps = $&flagged"
let flagged = late[9]
echo "late_dn_1200ps = $&flagged"
let flagged = late[10]
echo "late_dn_1500ps = $&flagged"
let flagged = late[11]
echo "late_dn_3000ps = $&flagged"
let threshold_up_ns = thresholds[0]
let threshold_dn_ns = thresholds[1]
let threshold_ns = (threshold_up_ns + threshold_dn_ns)/2
echo "threshold_up_ns = $&threshold_up_ns"
echo "threshold_dn_ns = $&threshold_dn_ns"
echo "threshold_ns = $&threshold_ns"
echo "lock_cycles_late = $&lock_late"
echo "lock_ramp_mv = $&lock_ramp_mv"
echo "unclean_samples = $&unclean"
echo "output_delay_ps = $&output_delay_ps"
echo "power_uw = $&power_uw"
echo "runs = $&runs"
if failures > 0
  echo "Error: $&failures simulation checks failed"
  quit 1
end
.endc
.end
