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
| 3. the core's mirror drains matched (Revision 3), the card as in 1 | 0.62 | 0.36 | 0.64 |

Attempt 3 is in the core, not in the model. A fifth of M6C takes its gate from a folded-cascode amplifier that holds P6 at P5 (see the note on the drain matching), and the core was redrawn with it. Its figures come from `make records`, which runs the model bench at each corner on the extracted Revision 3 core and pairs of 7b1de61. The code-8 gap fell from 2.70 to 0.64 %FS at ff_hot. At code 63 the gap is 0.33 to 0.58 %FS, as before.

Attempt 2 bends the model more than the transistors bend at code 63 (1.1 mV at IN = ID) and was dropped. Taking an offset or an output conductance from the core's own transfer would have closed the gap as well, but it would also have taken in a mirror fault, so the card keeps to the blocks as designed.

## Fix

The gap belonged to the core, and Revision 3 removes it there: the drain-matching amplifier keeps the core's error current within 20 nA over the sweep at the three corners (schematic), and the row is met at every corner on the extracted core.

## Planted fault

`tests/faults/unequal_core_mirror.patch` gives M6 a 6 um finger more than M5, drawn and netlisted alike. The drain-matching amplifier holds M6's drain voltage, not its width, so it leaves this error in place. On the Revision 2 core the model bench at tt read 31.5 %FS at code 8 with the fault, and on the Revision 3 schematic 33.4 %FS at code 8 and 3.6 %FS at code 63 (`signoff sim` on a patched copy of 29a4b49). The faults check of `signoff run` reruns the row at every corner with the fault drawn and extracted, and in the `.ci/run` on 7b1de61 it read 29.9 to 34.8 %FS, so the fault is caught.
