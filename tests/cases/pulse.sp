pulse into an RC load, written in both wrdata layouts for the reader tests
* regenerate from this folder with ngspice -b pulse.sp
V1 a 0 pulse(0 0.7 0 20p 20p 80p 200p)
R1 a b 1k
C1 b 0 20f
.control
tran 10p 600p
set wr_vecnames
wrdata pulse_pairs.txt v(a) v(b)
set wr_singlescale
wrdata pulse_single.txt v(a) v(b) i(V1)
.endc
.end
