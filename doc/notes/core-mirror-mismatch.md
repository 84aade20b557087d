# Mismatch of the core at code 8

The code-8 gain is sensitive to the ratio error e of the mirror M6/M5. The error adds e x I1 to the signal current, and with both triode gates driven I1 / (IN + IKA) is about Vov1/vg, which is 13 at code 8 (vg = 51 mV at tt) and about 1.2 at code 63. A ratio error of 1 % therefore moves the code-8 gain by about 13 %, against 28 % in the first cut. Part of e x I1 grows with OUT squared, so e also bends the line.

## Mirror ratio

M5/M6 are 200/2 um. The kit draws pfet_01v8_lvt mismatch as a VT offset of 10.9 mV um / sqrt(WL), and the ratio of the pair alone at 47 uA has a sigma of 0.95 % in 60 draws. In the circuit the mirror devices keep only about 65 mV of Vds - Vdsat, which lowers their sensitivity to VT, and the ratio I(M6)/I(M5) read from operating points at IN = ID/2 over 40 fixed seeds at tt (commit 5ff48f1) gives the following.

| Code | Ratio sigma, 40 seeds | Ratio sigma, seeds 1 to 20 | Mean |
|---|---|---|---|
| 8 | 0.65 % | 0.63 % | +0.08 % |
| 16 | 0.67 % | 0.65 % | +0.10 % |
| 32 | 0.70 % | 0.68 % | +0.12 % |
| 63 | 0.76 % | 0.74 % | +0.16 % |

This misses the 0.5 % of the transfer budget. A mirror with 0.5 % puts the PG pole low enough to take the bandwidth under 2 MHz (see the note on mirror area against bandwidth).

## Over 20 samples at tt

Both runs are `signoff sim --samples 20` at tt on commit 5ff48f1, before trim.

| Figure | Least | Mean | Greatest | Greatest, first cut |
|---|---|---|---|---|
| transfer error at code 8 (%FS) | 0.029 | 0.28 | 0.88 (sample 9) | 7.8 |
| transfer error at code 63 (%FS) | 0.18 | 0.23 | 0.30 | 0.45 |
| untrimmed division (%) | 1.06 | 8.7 | 22.4 (sample 9) | 54 |

The transfer error stays within its limit of 1.5 %FS at every sample. The untrimmed division is over 10 % in 6 of 20 samples, against 12 of 20 (worst 31 %) in the first trial of Revision 2. Most of it is an offset on vg, equal at every code, which the offset trim removes. What the trim leaves is the part of e x I1 that does not look like an offset on vg, which is what the 0.5 % budget was meant to bound.
