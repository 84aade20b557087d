# Photodiode series resistance breaking the operating point

## Cause

The kit's pd2nw subcircuit gives its junction a series resistance of 600e-12 ohm per unit area, which is 1.6e-13 ohm for the 2 pF photodiode of the benches. The internal node then has a conductance of about 6e12 S, so rounding errors of 1e-17 V already stand for about 100 uA. The operating point of the whole channel accepted a state in which the current law failed at OUT by about 205 uA (OUT = 0.58 V, G = 1.29 V, 856 uA from VDD at code 8, IN = 0), and every run needed gmin and source stepping. In transients the same error current landed on OUT, where only Kn v (about 40 uS at code 8) holds it, so OUT wandered between 0.04 and 0.4 V, the timestep fell to 0.4 ns and a 100 us channel run did not finish in 15 minutes.

## Fix

The benches pass rs_int=0 to the photodiode, as the kit's own ESD wrapper of the same diode does. The operating point now lands on OUT = 0.054 V at code 8 and IN = 0 (tt), and the 100 us channel bench runs in about 25 s.
