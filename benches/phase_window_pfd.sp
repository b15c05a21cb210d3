phase_window_pfd: phase error at which the window flags a cycle, behind the real PFD
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/phase_window.sp

.param error=0
.param tref=8n tedge=20p tstart=1n

Vsupply vdd 0 {vdd}

* Enable
* en stays low for the first 0.3 ns, so both flip-flops start cleared.
Ven en_src 0 pwl(0 0 0.3n 0 0.32n {vdd})
Ren en_src en 1k
Cw_en en 0 {cwire}

* Reference and feedback through 1 kOhm with 20 ps edges
* fb meets ref in cycles A and C and is error late in cycle B, so a
* positive error makes a long up pulse and a negative one a long dn pulse.
Vref ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_src ref 1k
Cw_ref ref 0 {cwire}
Vfb fb_src 0 pwl(0 0
+ {tstart} 0 {tstart+tedge} {vdd} {tstart+tref/2} {vdd} {tstart+tref/2+tedge} 0
+ {tstart+tref+error} 0 {tstart+tref+error+tedge} {vdd}
+ {tstart+1.5*tref+error} {vdd} {tstart+1.5*tref+error+tedge} 0
+ {tstart+2*tref} 0 {tstart+2*tref+tedge} {vdd} {tstart+2.5*tref} {vdd} {tstart+2.5*tref+tedge} 0)
Rfb fb_src fb 1k
Cw_fb fb 0 {cwire}

Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xwindow ref up upb dn dnb phase_ok vdd 0 phase_window

* Pump switch gates, about 1 fF each
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* Logic input
Nmp_logic logic_in phase_ok vdd vdd pmos_lvt nfin=1
Nmn_logic logic_in phase_ok 0 0 nmos_lvt nfin=1
Cw_phase_ok phase_ok 0 {cwire}
Cw_logic_in logic_in 0 {cwire}

.ic v(xwindow.late)=0 v(xwindow.slave)=0

.control
option method=trap

* Vectors made before the first run stay visible in later runs.
let thresholds = vector(2)*0
let signs = vector(2)*0
let signs[0] = 1
let signs[1] = -1
let failures = 0
let runs = 0
let lock_late = 0
let vhalf = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let bound = 0

* Bisection on the size of the error, fb late then fb early
foreach s 0 1
  let low = 0.5n
  let high = 1.5n
  let step = 0
  while step < 9
    if step = 0
      let middle = low
    end
    if step = 1
      let middle = high
    end
    if step > 1
      let middle = (low + high)/2
    end
    let bound = middle*signs[$s]
    alterparam error = $&bound
    reset
    option method=trap
    tran 1p 25n 0 5p
    let runs = runs + 1
    let vhalf = 0.5*v(vdd)[0]
    if time[length(time)-1] < 24.99n
      echo "Error: run stopped early"
      let failures = failures + 1
    end
    let va = -1
    let vb = -1
    let vc = -1
    meas tran va find v(phase_ok) at=8.9n
    meas tran vb find v(phase_ok) at=16.9n
    meas tran vc find v(phase_ok) at=24.9n
    if va < 0 | vb < 0 | vc < 0
      echo "Error: phase_ok not sampled"
      let failures = failures + 1
    end
    let lock_late = lock_late + (va lt vhalf) + (vc lt vhalf)

    * The two ends must bracket the threshold before the bisection starts
    if step = 0
      if vb < vhalf
        echo "Error: an error of 0.5 ns was already flagged"
        let failures = failures + 1
      end
    end
    if step = 1
      if vb > vhalf
        echo "Error: an error of 1.5 ns was not flagged"
        let failures = failures + 1
      end
    end
    if step > 1
      if vb < vhalf
        let high = middle
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  let thresholds[$s] = (low + high)/2*1e9
end

let error_late_ns = thresholds[0]
let error_early_ns = thresholds[1]
echo "error_late_ns = $&error_late_ns"
echo "error_early_ns = $&error_early_ns"
echo "lock_cycles_late = $&lock_late"
echo "runs = $&runs"
if failures > 0
  echo "Error: $&failures simulation checks failed"
  quit 1
end
.endc
.end
