# Mismatch of the core at code 8

The code-8 gain is very sensitive to the ratio error e of the mirror M6/M5. The error adds e x I1 to the signal current, and I1 is roughly Kn Vov1 OUT, so the gain moves by e x Vov1/v, which is 28 e at code 8 (v = 25 mV) and 3.5 e at code 63. VT mismatch of M1/M2, M3/M4 and M7/M8 moves the gain by dVT/v, 4 % per mV at code 8.

In 20 fixed-seed samples at tt the pairs drew the following, at code 8 and IN = ID/2.

| Pair | Sigma | Gain sigma at code 8 |
|---|---|---|
| M6/M5 current ratio | 0.92 % | about 26 % |
| M2/M1 VT | 0.45 mV | about 1.8 % |
| M8/M7 VT | 0.39 mV | about 1.6 % |
| M4/M3 VT | 0.35 mV | about 1.4 % |

OUT at IN = ID/2 and code 8 spread from 0.078 to 0.248 V around the nominal 0.153 V (33 % rms), and the transfer error reached 7.8 %FS, because a large e also bends the line. At code 63 the spread is 4.4 % rms and the worst transfer error is 0.45 %FS.

Reaching a few percent at code 8 needs sigma(e) near 0.1 %, which is about 100 times the mirror area at the same overdrive. That area puts the PG pole far below the 40 MHz that the bandwidth row needs, and the overdrive cannot rise because of the headroom at ss_cold. The mirror therefore has to be trimmed, chopped or taken out of the signal path.
