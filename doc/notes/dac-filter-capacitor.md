# DAC gate-line capacitor lost its multiplier

## Cause

The PMOS capacitor of the gate-line filter was first written as one kit device with `mult=20`. The SKY130 MOS subcircuits do not pass `mult` on, so ngspice quietly simulated a single 100 um2 device of 0.75 pF. The gate-line pole came out at 129 kHz, not the 30 kHz or below that the reference noise needs.

## Fix

The capacitor now uses `m=40` on the kit instance, which ngspice does multiply. That gives 30 pF and puts the pole at 21 to 25 kHz over the corners. A multiplier is acceptable here because the capacitor's mismatch does not matter. We now check every multiplied kit device with a small .ac test before relying on it.
