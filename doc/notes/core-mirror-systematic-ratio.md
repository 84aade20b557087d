# Systematic ratio error of the mirror at ff_hot

## Cause

The mirror's input cascode M5C has its drain on PG, the output cascode M6C on G, and at ff_hot PG sits 0.25 to 0.7 V above G. With the cascodes at L = 1 um (W = 400 um) this moved P6 above P5 by up to 12 mV, and M5/M6, which keep only about 65 mV of margin at ff_hot, turned that into a ratio error of +0.67 % at code 8 and +0.86 % at code 63 (IN = 0). The error current (about 0.2 uA) adds to IN + IKA at every code, so it shows in OUT at IN = ID/2 as 3 to 4 % at code 8 and under 0.5 % at code 63. The channel bench read a division of 5.28 % at ff_hot.

## Fix

The cascodes went to L = 1.25 um at W = 500 um, with the replica's M15 scaled to match. The error fell to +0.57 % and +0.72 % (IN = 0) and +0.18 % and +0.26 % (IN = ID), and the division at ff_hot to 4.57 %. L = 1.5 um (W = 600 um) gives 0.51 % and about 3.9 %, but takes the bandwidth at ss and 85 C to 2.30 MHz, so we stopped at 1.25 um.

## Drain matching

The same error shows as the Vds offset of the triode pair, because M3 and M4 carry unequal currents and their Vgs differ. D1 - OUT from operating points at IN = 0 and IN = ID moves by the amounts below, against the 50 uV that the design rules allow over the sweep.

| Corner | Code 8, IN = 0 to ID | Code 63, IN = 0 to ID | Revision 2 wiring before resizing, code 8 |
|---|---|---|---|
| tt | 0.14 to 0.00 mV | 0.17 to 0.02 mV | 0.10 to 0.02 mV |
| ss_cold | 0.08 to -0.05 mV | 0.10 to -0.04 mV | |
| ff_hot | 0.26 to 0.10 mV | 0.31 to 0.13 mV | 1.08 to 0.65 mV |

So the movement is 130 to 180 uV, which is still about three times the rule. It is smooth in IN and shows as gain and offset more than as bend (transfer error at most 0.27 %FS at the three corners), but it is the largest code-dependent error left in the core at ff_hot.
