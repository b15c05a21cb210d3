# Up/down mismatch under device offsets in the first pump

## Seen

The first pump set its down bias from a quarter-size replica of both sources, with an amplifier that held the replica's middle node at vctrl. Nominally, up and down matched within 1% over the window at every corner. With the specification's 10 mV threshold offset on every device, ten fixed seeds at tt gave 5% to 37% mismatch. In the worst seeds the idle-branch buffer could not sink the difference, and vbuf sat up to 235 mV away from vctrl.

## Cause

The sources run close to weak inversion so that they stay saturated with 0.2 V of headroom. There gm/Id is about 25 /V, so a 10 mV offset moves a current by about 25%. A replica can only match the pump as well as its own devices match the pump's devices.

## Fix

The down source is now trimmed from the idle branch itself. cp_amp compares vbuf with vctrl and steers current into the down-source diode, and in the idle state vbuf can only settle at vctrl when the down source carries exactly the up current. The replica and the buffer's output stage are gone (cp from 31 to 24 devices, cp_amp from 15 to 13). The same ten seeds now give at most 3.2% mismatch, and the nominal figure is 0.25% at tt.
