# Loop probe sign

## Cause

The first loop bench combined the two injections with a textbook form of the probe formula whose sign convention did not match the probe as placed (voltage source from FB to FBIN, current injected into FBIN). On a regulator model with a known loop gain of 800 it returned -0.5 at low frequency, so the phase margin measurement refused it.

## Fix

The bench now forms Middlebrook's voltage ratio Tv = -v(FB)/v(FBIN) from the voltage injection and the current ratio Ti = -i2/(i2 + 1) from the current injection, where i2 is the probe current from FB to FBIN, and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2). On the same model it returns 800 at low frequency and a unity-gain frequency of 127 MHz, as expected. The phase margin measurement rejects a loop gain whose low-frequency phase is not near 0 deg, so a sign slip cannot pass as a margin.
