# DAC compliance and trim

ID into XP must hold within 0.1 % while XP moves from 0.75 to 1.06 V at VDD = 1.7 V with the trim at +31, and the copy must hold as XN falls from 0.75 to 0.47 V. We checked both with DC sweeps of a voltage source in place of each pair node, on the schematic of commit 4572fd9, with the rest of the channel running as in the dac bench.

## XP

Code 63 and trim +31, so XP carries 70.75 LSB. The change is the largest drop over the sweep from XP = 0.75 V, which is always at 1.06 V.

| Corner | VDD (V) | Current at 0.75 V (uA) | Change to 1.06 V (ppm) |
|---|---|---|---|
| tt | 1.8 | 70.17 | 198 |
| tt | 1.7 | 70.03 | 270 |
| ss_cold | 1.7 | 62.50 | 298 |
| ff_hot | 1.9 | 82.41 | 135 |
| ff_hot | 1.7 | 82.13 | 376 |

At codes 8 and 32 (trim 0) the change is 358 ppm at ff_hot and 1.7 V and 301 ppm at ss_cold.

## XN

Code 63 and trim +31 (the trim then goes to XP and the mirror carries ID alone). The change is the largest drop from XN = 0.75 V, at 0.47 V.

| Corner | VDD (V) | Copy at 0.75 V (uA) | Change to 0.47 V (ppm) |
|---|---|---|---|
| tt | 1.8 | 62.49 | 392 |
| ss_cold | 1.7 | 55.66 | 433 |
| ff_hot | 1.9 | 73.39 | 565 |
| ff_hot | 1.7 | 73.14 | 561 |

At code 32 the change is 372 ppm at ff_hot and 1.7 V and 500 ppm at ss_cold, and at code 8 it is 277 and 436 ppm.

## Trim

Each trim code was set at code 32 with XP held at 0.85 V and XN at 0.65 V, and the trim current was read as the change of the XP current (T5 low) or of the current drawn from XN (T5 high) from trim 0. Steps are in the corner's own LSB.

| Bit | Nominal (LSB) | tt, XP / XN | ss_cold, XP / XN | ff_hot, XP / XN |
|---|---|---|---|---|
| T0 | 0.25 | 0.2496 / 0.2496 | 0.2486 / 0.2486 | 0.2501 / 0.2501 |
| T1 | 0.5 | 0.4992 / 0.4992 | 0.4983 / 0.4984 | 0.4997 / 0.4997 |
| T2 | 1 | 1.0000 / 1.0001 | 1.0000 / 1.0001 | 1.0000 / 1.0000 |
| T3 | 2 | 1.9999 / 2.0001 | 1.9998 / 2.0001 | 1.9999 / 2.0001 |
| T4 | 4 | 3.9999 / 4.0001 | 3.9996 / 3.9999 | 3.9999 / 4.0001 |

Counting a current into XP as positive and one into XN as negative, the trim is monotonic from -31 to +31 at every corner. Its steps lie between 0.2495 and 0.2515 LSB at tt, 0.2486 and 0.2531 LSB at ss_cold and 0.2497 and 0.2502 LSB at ff_hot, and full scale is +-7.75 LSB. The node that T5 does not pick receives less than 0.0002 LSB.
