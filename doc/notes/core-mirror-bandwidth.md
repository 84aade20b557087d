# Mirror area against bandwidth

## Cause

The mirror was first resized for a ratio sigma of 0.5 % at 47 uA. The kit draws pfet_01v8_lvt mismatch as a VT offset of 10.9 mV um / sqrt(WL) per device, so the ratio sigma is about 15.4 mV x (gm/I) / sqrt(WL), and at the overdrive that PG's headroom at ss_cold allows (gm/I near 11 /V) this needs WL near 1500 um2. M5/M6 at W = 400 um and L = 4 um gave 0.42 % in 80 fixed-seed draws, but they put about 18 pF on PG, and PG is the inner pole of the equaliser loop. The bandwidth at tt fell from 2.90 to 1.13 MHz.

For a fixed PG pole the gate area must scale with gm/I, so the sigma only falls as the square root of gm/I, and lowering gm/I costs PG headroom at ss_cold. The mirror sizes we tried compare as follows. Sigma comes from 60 or 80 draws of the pair alone at 47 uA and tt, bandwidth from .ac from the photocurrent with the rest of the core as given.

| M5/M6 W/L (um) | Ratio sigma | Bandwidth | Rest of the core |
|---|---|---|---|
| 200/1 | 1.65 % | 3.46 MHz at tt | followers 80/2, cascodes 40/2, fixed cascode bias |
| 200/2 | 0.95 % | 2.73 MHz at tt, 2.34 MHz at ss and 85 C | final core |
| 200/2.4 | 0.80 % | 2.15 MHz at ss and 85 C | final core, cascodes 400/1 |
| 240/2.4 | 0.78 % | 2.08 MHz at ss and 85 C | final core, cascodes 400/1 |
| 150/3 | 0.66 % | 2.29 MHz at tt | followers 120/1, cascodes 40/2, fixed cascode bias |
| 100/4 | 0.50 % | 1.71 MHz at tt | followers 80/2, cascodes 40/2, fixed cascode bias |
| 400/4 | 0.42 % | 1.13 MHz at tt | first cut followers, fixed cascode bias |

## Fix

We keep M5/M6 at 200/2 um, the largest mirror that holds 2.3 MHz at ss, 1.7 V and 85 C, where the output resistance is largest. The ratio sigma stays near 0.95 %, against 1.65 % for the first cut's 200/1 um at the same current. A sigma of 0.5 % together with 2.3 MHz needs either a faster PG node (a buffered mirror gate, which has no headroom at ff_hot) or less current per unit of signal in the core.
