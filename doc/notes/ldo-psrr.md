# Regulator supply rejection at ss_cold

## Cause

With a tail of 2 x IB and a 7.3 pF Miller capacitor, rejection from VDD to VREG at 100 kHz was 27.4 dB at tt and 27.5 dB at ss_cold, against 28 dB needed. In this range it is set by the loop gain, which was too low at about 2 MHz of crossover.

## Fix

The tail is now 3 x IB and the Miller capacitor 5.5 pF, which raises the crossover to 3.0 to 3.9 MHz at light load. The phase margin at light load fell to 46 degrees, so a res_high_po of about 4 kohm was put in series with the Miller capacitor. Its zero restores the margin to 57 degrees or more, with 14.9 dB or more of gain margin. Rejection is now 30.4 dB at ss_cold, 32.7 dB at tt and 34.1 dB at ff_hot.
