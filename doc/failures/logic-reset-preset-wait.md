# Logic: a reset in operation searched before vctrl was back at vmid

## Failure
A reset cleared `vctrl_released`, so a short reset in operation took the
16-cycle preset wait meant for a cold start. From a loop railed high, the
filter and the coarse node were still far from vmid when the first search
window opened, and the first count of band 4 came out 4 to 9 counts off at
the three corners (table below, 16-cycle row). The band register also reset
to band 0, the fastest, where the ring runs near 2.7 GHz at ff, well above
the divider's benched range.

## Cause
Two design errors. A reset was taken as a cold start, although rst_n can be
pulsed at any time. And the 192-cycle wait after a loss of lock was sized on
C1 alone behind vmid's 5 kOhm and a 1.6 kOhm switch, about 280 ns at tt. The
real path is slower. With preset high, C1 and the 16 pF of the coarse node
both discharge into vmid, which they pull up by 90 mV at first, and the NMOS
preset switches have vmid on their source, so near the top rail the n1
switch runs at about 16 kOhm instead of the 1.7 kOhm it has at vmid (the switch
tables in tests/cases/model_params_tt.json). The tail of the settling is
about 360 ns at tt and 510 ns at ss. Every mV left on vcoarse counts Kc/Kf,
some 2.5 times, more than on vctrl, so at ss even the 192-cycle wait left the
first count 0.37 counts off, over the budget of a third of a count.

## Fix
`vctrl_released` is set by reset, so every reset takes the long wait, and
the long wait is 256 cycles (2.05 us). The band register, the band search's
output and the pump code reset to band 4, the band that the search counts
first. The logic bench's plant follows the preset path through the switch
currents that the model bench measures at each corner, and
`make preset-check CORNER=C` compares it with transistors from both rails
(commit 3155a64). Over 400 cycles at every corner, vctrl, n1, vcoarse and
vmid agree within 2.7 mV at cycle 4, 1.5 mV at cycle 24 and 0.8 mV from
cycle 100 on. The same target gives the first count of band 4 at N = 8,
from vctrl, n1 and vcoarse all at a rail (plant, with the band tables typed
in clockgen/model.py):

| Wait (cycles) | tt high | tt low | ss high | ss low | ff high | ff low |
|---|---|---|---|---|---|---|
| 16 | +8.37 | -7.31 | +4.57 | -4.35 | +9.39 | -7.37 |
| 192 | +0.18 | -0.12 | +0.37 | -0.27 | +0.02 | -0.01 |
| 256 | +0.04 | -0.03 | +0.14 | -0.10 | +0.00 | -0.00 |

The wait adds 1.92 us to a cold start. The logic bench's cases
reset_in_lock_tt_high, _ss_high, _ff_high and _ss_low reset the logic in
lock with the plant at a rail and check the first count. On copies of the
project they fail with the reset clearing `vctrl_released` (four misses,
+9.19, +4.89, +9.27 and -4.64 counts) and with a 192-cycle wait
(reset_in_lock_ss_high at +0.39).
