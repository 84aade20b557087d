# Model row at code 8

## Cause

The model takes its card from block runs at each corner: the LSB, copy and keep-alive ratios from the DAC, the regulator's gain, K7 and VT7 from one square-law pair, Kn from the triode pair with the followers held off, and the pole from the core alone. At code 63 it follows the transistors within 0.33 %FS at every corner. At code 8 the transistors sit above the model by a few mV, because the core adds an error current to IN + ID/4 that no block parameter holds. Operating points of the core alone at the code-8 gates read the mirror's excess current I4 - I1 and the follower offset V(D1) - V(OUT):

| Corner | IN = 0 | IN = ID/2 | IN = ID |
|---|---|---|---|
| tt | 101 nA, 139 uV | 79 nA, 49 uV | 0 nA, 0 uV |
| ss_cold | 61 nA, 79 uV | -3 nA, -1 uV | -112 nA, -49 uV |
| ff_hot | 169 nA, 256 uV | 209 nA, 154 uV | 190 nA, 103 uV |

At 25 kohm, 0.1 uA is 2.5 mV at OUT, 1 %FS. The cause is the mirror's drain mismatch, M5C on PG and M6C on G, described in the note on the systematic ratio.

## Attempts

Figures are the largest gap in % of full scale (the transistors' OUT at IN = ID), by the model bench on the extracted core and pairs, commit 8276b5c (tt by `signoff sim`, ss_cold and ff_hot by `tcl/model.tcl` on the same netlists and corner headers).

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1. Kn as the mean over Vds from 0.05 to 0.25 V, the card as above | 1.57 | 0.94 | 2.70 |
| 2. Kn falling with Vds, I2 - I1 = Kn vg Vds (1 - theta Vds), theta from the same runs (0.05 to 0.09 /V) | 1.70 | 1.42 | 2.62 |
| 3. the core's mirror drains matched (schematic study, not merged, model row not rerun) | open | | |

For attempt 3 a schematic study split M6C and drove a 150 um slice of it from a small compare that holds P6 within 0.7 mV of P5. The core's error current at code 8 fell from 171, 132 and 275 nA to 13, 10 and 25 nA at tt, ss_cold and ff_hot, and the channel's division at ff_hot from 4.73 to 1.34 %, while noise rose from 7.6 to 8.7 pA/rtHz and the bandwidth at ss and 85 C fell from 2.36 to 2.16 MHz (schematic, `signoff sim` one corner at a time). It needs the core redrawn before the model row can be run on it.

Attempt 2 bends the model more than the transistors bend at code 63 (1.1 mV at IN = ID) and was dropped. Taking an offset or an output conductance from the core's own transfer would close the gap, but it would also take in a mirror fault, so the card keeps to the blocks as designed.

## Fix

The gap belongs to the core. The next core revision matches the cascode drains of the mirror (or gives M5/M6 more Vds margin at ff_hot) so that the error current stays within about 50 nA over the sweep, and the core is then redrawn and signed off again. Until then the row stays listed.

## Planted fault

`tests/faults/unequal_core_mirror.patch` gives M6 a 6 um finger more than M5, drawn and netlisted alike. With it the model bench at tt reads 31.5 %FS at code 8 and 3.5 %FS at code 63, against 1.57 and 0.29 without, from `tcl/model.tcl` on the extracted faulty core. The faults check cannot show this catch while the row misses at ff_hot, so the fault is listed too.
