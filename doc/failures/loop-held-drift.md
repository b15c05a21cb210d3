# Loop: the ten cycles started in lock drift after the equalizer fix

## Failure
With the equalizer's reset no longer loading vmid, the pump current per band and
the slow tuning path in place, the loop bench's ten transistor cycles at tt
still leave lock. Their phase error runs -9.0, -20.0, -26.0 and on to
-63.0 ps, and the output runs at 40.028 times the reference, so held_error_ps
is 63.0 against the specification's 25 ps (`make loop CORNER=tt`). With the
equalizer enabled at 3.5 ns in place of 1 ns, just before the first fb edge,
the same run gives -9.0 to -51.8 ps. The drift starts in the first cycle in
both runs, before the equalizer's first update, so the enable is no longer
its main cause.

## Cause
The tuning points drive vctrl from an ideal source. In the whole deck vctrl
is the filter's node. One tuning point at tt with vctrl on the filter
(`lpf` with preset low, fed from the same voltage through 100 MOhm) and
otherwise the same deck ran at 1000.85 MHz against 1000.00 MHz from the
ideal source, while the mean of vctrl rose 0.8 mV over the eight counted
cycles. The ring's switching moves charge into vctrl through the gates of
its tuning pairs, and the filter's 1.5 pF does not hold it. So the locked
state taken from the tuning curve is 0.085% fast for the whole deck, which
is the drift seen.

## Fix
Not done yet. The tuning points that place the lock point must see the
filter's impedance on vctrl, or the ten cycles must start from the node
voltages of a whole-deck run that has already settled. Whether the charge
is a start-up transient or a lasting current also decides whether the loop
keeps a static phase offset in lock, so a longer whole-deck run is needed
either way. Listed in signoff/pending under short_held.
