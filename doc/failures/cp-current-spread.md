# Pump current spread under device offsets

## Seen

With the specification's 10 mV threshold offset on every device, ten fixed seeds at tt moved the code-8 pump current from 9.0 to 34.8 uA, 0.41 to 1.58 times nominal. With one code for every band the loop bandwidth then ran from 1.9 to 8.0 MHz, outside 2.5 to 6 MHz. Up and down still matched, because cp_amp trims the down source to the up source.

## Cause

The current passed through three mirrors on its way from the reference resistor to the up source: the bias block's pmos copy, the nmos code legs in the pump and the pmos diode of the up source. Every one of them ran close to weak inversion so that the up source stayed saturated with 0.2 V of headroom. There a 10 mV offset moves a current by about 25%, and the three errors add.

## Fix

The current now passes through two mirrors, and every device that carries it is a unit cell with its own resistor of the filter's kind. The bias block sinks its output through nmos cells, each a two-gate stack over 68 kOhm x rscale (0.1 V). The pump draws that current out of four pmos cells, each a two-gate stack over 55 kOhm x rscale (80 mV), and the up source is 1, 2, 4 and 8 copies of the same cell, selected at their gates by the code bits. A cell moves by 4.6% for 10 mV on both of its gates, against 28% for a bare 1-fin gate, and the code's cells average over their own offsets. The reference amplifier's inputs are four gates a side and its loads sit on resistors, so its offset lands on the 0.35 V across Rref at a quarter of the former weight.

The same ten seeds (`make pump-seeds`, tt, code 7) now give 0.88 to 1.05 times nominal, with a spread of 5.0% (one sigma).
