# Core noise

At ID = 32 uA and IN = 10 uA the whole channel gives 7.74 pA/rtHz at 100 kHz referred to IN at tt, 7.80 at ss_cold and 7.73 at ff_hot (noise bench, commit 5ff48f1). The contributions below come from the per-device output of the same .noise run at tt, referred to IN.

| Source | Noise (pA/rtHz) | Flicker share | Budget (pA/rtHz) |
|---|---|---|---|
| mirror M5/M6 | 5.37 | 11 % | 4.5 |
| triode pair M1/M2 | 4.15 | 2 to 3 % | 4 |
| followers M3/M4 | 2.23 | 5 % | 2 |
| DAC with the XN copy | 2.21 | 33 % | 1.8 |
| both square-law pairs | 1.24 | 5 % | 1 |
| regulator and bias | 1.03 | 11 to 25 % | 1 |

The replica bias and the mirror cascodes add less than 0.3 pA/rtHz each, because VBP is common to both cascodes.

Revision 2 brought the mirror current at this point down to about 50 uA, and L = 2 took the mirror's flicker share from about 40 % in the first cut to 11 %. The mirror is now thermal noise at gm5 = 0.55 mS (gm/I = 11 /V). Its budget of 4.5 pA/rtHz needs gm5 near 0.38 mS, an overdrive about 0.1 V higher. That would cost PG the same 0.1 V at ss_cold, where M3C has 65 mV to spare (see the note on mirror headroom), so the mirror stays over its budget while the total keeps about 2.3 pA/rtHz from the limit of 10.
