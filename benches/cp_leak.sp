cp_leak: current drawn from vctrl by the idle pump, amplifier and filter
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/cp_amp.sp
.include $ROOT/spice/lpf.sp

.param code=7
.csparam supply={vdd}

Vsupply vdd 0 {vdd}

* Code and preset
Vcode0 icp0 0 {vdd*(code % 2)}
Vcode1 icp1 0 {vdd*(floor(code/2) % 2)}
Vcode2 icp2 0 {vdd*(floor(code/4) % 2)}
Vcode3 icp3 0 {vdd*(floor(code/8) % 2)}
Vpreset preset 0 0

* Idle front end
* vctrl is driven straight from vforce, so that the leakage is a branch
* current and not a drop across a resistor.
Xbias ibcp ibamp vmid vdd 0 bias
Xcp 0 vdd 0 vdd icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp
Xamp vctrl vbuf nbias ibamp vdd 0 cp_amp
Xlpf vctrl vmid preset vdd 0 lpf
Vforce vctrl 0 0.35
Cw_ibcp ibcp 0 {cwire}
Cw_ibamp ibamp 0 {cwire}
Cw_nbias nbias 0 {cwire}

.control
* The sweep at ff needs 100 GOhm on every node (at 1 TOhm its first point
* fails at vmid). The shunts on vctrl and n1 draw v/100 GOhm from vforce,
* and that is taken out. The other shunts still add some pA (28.2 pA
* against 15.4 pA with 1 TOhm at tt and mid-supply). A failed sweep leaves
* the figures undefined, so that nothing is printed for them.
option itl1=3000 rshunt=1e11

* Vectors live in the constant plot so that later analyses keep them
let vlo = 0.2
let vhi = supply - 0.2
let step = (vhi - vlo)/2

dc vforce $&vlo $&vhi $&step
if length(v(vctrl)) < 3
  echo "Error: sweep stopped early"
end
let leak = (-i(vforce) - (v(vctrl) + v(xlpf.n1))/1e11)*1e12
let leak_lo_pa = leak[0]
let leak_mid_pa = leak[1]
let leak_hi_pa = leak[2]
let leak_max_pa = vecmax(abs(leak))
echo "leak_lo_pa = $&leak_lo_pa"
echo "leak_mid_pa = $&leak_mid_pa"
echo "leak_hi_pa = $&leak_hi_pa"
echo "leak_max_pa = $&leak_max_pa"
.endc
.end
