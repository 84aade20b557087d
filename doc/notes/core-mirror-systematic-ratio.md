# Systematic ratio error of the mirror at ff_hot

## Cause

The mirror's input cascode M5C has its drain on PG, the output cascode M6C on G, and at ff_hot PG sits 0.25 to 0.7 V above G. With the cascodes at L = 1 um (W = 400 um) this moved P6 above P5 by up to 12 mV, and M5/M6, which keep only about 65 mV of margin at ff_hot, turned that into a ratio error of +0.67 % at code 8 and +0.86 % at code 63 (IN = 0). The error current (about 0.2 uA) adds to IN + IKA at every code, so it shows in OUT at IN = ID/2 as 3 to 4 % at code 8 and under 0.5 % at code 63. The channel bench read a division of 5.28 % at ff_hot.

## Fix

The cascodes went to L = 1.25 um at W = 500 um, with the replica's M15 scaled to match. The error fell to +0.57 % and +0.72 % (IN = 0) and +0.18 % and +0.26 % (IN = ID), and the division at ff_hot to 4.57 %. L = 1.5 um (W = 600 um) gives 0.51 % and about 3.9 %, but takes the bandwidth at ss and 85 C to 2.30 MHz, so we stopped at 1.25 um.
