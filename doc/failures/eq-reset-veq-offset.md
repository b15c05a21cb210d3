# Equalizer: veq sat 20 mV below vmid while eq_en was low

## What was seen

The equalizer bench was run with equal stage delays and every internal
node of the equalizer saved (tt). Before the enable the mean of veq[4:0]
was 17 to 22 mV below vmid, although every veq has its own reset switch to
vmid. After the enable the mean rose past vmid within five updates and
settled 2.7 mV above it. The ring frequency recorded with the equalizer
off was therefore taken with veq well below vmid, and most of the 0.76%
step between the two runs came from the reset state, not from the
equalized one. The bench also quoted the veq mean against vdd/2, while the
bias block puts vmid 4 mV higher (354 mV at tt).

## Cause

The reset shorted each y integrator, so level rested at the virtual
ground, about 28 mV below vmid. The sample and share switches kept running
during the reset and carried that level through the share capacitor into
veq at every phi3, and the one-fin reset switch could not hold 110 fF
against it. The common-mode amplifier saw the low level and drove trim to
210 mV below vmid, and the integral path was cleared to vmid although it
works near 430 mV. At the enable trim overshot to 280 mV above vmid and
level followed by up to 60 mV.

In the settled state the filtered level was 1.7 mV above vmid (the
amplifier's own offset), the holds and the share capacitors 1.6 mV above
it, and veq 2.7 mV above it. The loop held level, so the last 1.1 mV,
between the share capacitor and the ring stage, was never seen.

## Fix

The y integrator is now cleared with level tied to vmid and sum_y tied to
sum_x, so the holds, the share capacitors and veq all rest at vmid before
the enable. With only this change the ring ran at 991.6 MHz with the
equalizer off, against 982.4 MHz before. The common-mode integral path is cleared to cm_mirror, the
amplifier's diode voltage, which is close to where trim works. The sense
gate of each averaging circuit follows level through a coupling capacitor
above about 1 MHz and veq through a resistor below it, so the loop holds
the mean of veq itself without the share and update lag near its
crossover. The bench now quotes the veq mean against vmid.
