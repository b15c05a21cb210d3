# Phase window: output flip-flop with its pass gates miswired

## Seen

In the first netlist of the phase window the output never settled. The operating point put the slave latch and ``phase_ok`` at 0.34 V, the supply drew 27 uA at rest, and during the transient ``phase_ok`` wandered between the rails with no relation to the pulses. The late flag itself set and cleared as intended.

## Cause

The eight pass devices of the flip-flop had their gate and source swapped, written as ``d s g b`` instead of ``d g s b``. Each pass gate then connected a clock line to a latch node, and the clock drove the latch through the device.

## Fix

Every pass device was rewritten in BSIM-CMG's pin order (drain, gate, source, bulk). The flip-flop then held its state through both clock phases, the rest current fell below 1 uA, and the bench gave clean samples at all three corners (unclean_samples = 0).
