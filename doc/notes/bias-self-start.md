# Beta multiplier starting without its start-up branch

## Cause

With the start-up device's drain left open, the constant-gm bias still came up, reaching its full 5.5 uA about 19 us after the supply ramp at tt. At very small currents the drop on RS is negligible, so the K = 4 device sinks four times the diode current and the loop gain around the mirror is close to K. The zero-current state is therefore unstable, and subthreshold and junction leakage were enough to start it. A fault test that opens the start-up branch would pass unnoticed.

## Fix

A weak keeper (pfet_01v8, W = 0.42 um, L = 20 um, gate on VSS) now pulls VBP towards VDD. At tiny currents its conductance is larger than that of the PMOS diode, so the loop gain drops below one and the zero state becomes stable. In normal operation it takes 0.4 to 0.7 uA, under 8 % of the bias current, from the diode branch. With the start-up drain open, IB now stays at 10 pA (tt), 1.6 pA (ss_cold) and 2.6 nA (ff_hot) after the ramp.
