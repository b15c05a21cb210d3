* Five-stage ring, phases named in rising-edge order
.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vctrl vcoarse veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 vdd vss

* Stages
* Stage s drives op_s and on_s. The op outputs are ph0 ph6 ph2 ph8 ph4 and
* the on outputs ph5 ph1 ph7 ph3 ph9, for stages 0 to 4.
Xstage0 ph4 ph9 ph0 ph5 vctrl vcoarse veq0 th1 th2 th3 th4 th5 th6 th7 vdd vss ring_stage
Xstage1 ph0 ph5 ph6 ph1 vctrl vcoarse veq1 th1 th2 th3 th4 th5 th6 th7 vdd vss ring_stage
Xstage2 ph6 ph1 ph2 ph7 vctrl vcoarse veq2 th1 th2 th3 th4 th5 th6 th7 vdd vss ring_stage
Xstage3 ph2 ph7 ph8 ph3 vctrl vcoarse veq3 th1 th2 th3 th4 th5 th6 th7 vdd vss ring_stage
Xstage4 ph8 ph3 ph4 ph9 vctrl vcoarse veq4 th1 th2 th3 th4 th5 th6 th7 vdd vss ring_stage
.ends ring
