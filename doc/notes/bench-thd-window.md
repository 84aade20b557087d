# THD read before the slow nodes settled

## Cause

The THD bench read four periods from 70 to 110 us, 60 us after the supply ramp. The DAC gate line (a 30 kHz filter) and MID were still settling from power-up, and OUT drifted by 140 uV a period at the start of the window (tt) and 233 uV (ss_cold). A drift is not periodic in the window, so it leaks into every harmonic of the DFT. The figure read 0.118 % at tt, 0.204 % at ss_cold and 0.081 % at ff_hot.

## Fix

A 400 us run at each CI corner showed the drift falling below 0.15 uV a period from 160 us on, where the figure no longer moves in its third digit. The bench now reads the four periods from 160 to 200 us and gives 0.047 % (tt), 0.049 % (ss_cold) and 0.055 % (ff_hot). A run takes about 25 s of CPU time at tt, against 18 s before.
