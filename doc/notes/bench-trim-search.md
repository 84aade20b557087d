# Trim search

The trim bench finds each sample's offset trim as the test program will, by operating points at tt. For a signed trim code c it takes OUT at code 8 less OUT at code 63, both at IN = ID/2, and searches for the code where that difference is nearest zero. The search needs no assumed sign. It first reads both ends of the range (-31 and +31), then code 0 to pick the sign, then the magnitude bits T4 to T0 from the top, keeping each bit that leaves the difference on the side of code 0. The last code before the crossing and the first past it are compared, and the nearer one wins. That is at most nine trim codes, eighteen operating points, and four more for the spread over codes 8, 16, 32 and 63.

One ngspice runs in pipe mode for each sample and the code, trim and IN sources are changed by `alter`, so the netlist is read once and the sample's mismatch stays as drawn. The vectors of each operating point are destroyed before the next one, so a failed point can never return the previous point's values. A sample takes about 13 s of CPU time.

When the difference has the same sign at both ends, the search stops at the nearer end and prints `trim_crossed = 0`. `residual_mv` is the difference left at the code found. One step moves it by about 2 mV at tt, so it should stay within about 1 mV.

| Figure | Meaning |
|---|---|
| `trim_code` | signed code found, positive into XP (T5 low) |
| `division_pct` | spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63 with that code |
| `residual_mv` | OUT at code 8 less OUT at code 63, with that code |
| `trim_crossed` | 1 when the difference changed sign inside the range |
| `vreg_v`, `idd_ua` | VREG and supply current at code 32 with that code |
| `transient_ops` | operating points that converged only by ngspice's transient fallback |

In the signoff run on 8b21944 the 20 samples at tt gave these figures.

| Figure | Least | Greatest |
|---|---|---|
| `trim_code` | -23 | +17 |
| `division_pct` | 0.39 % | 1.29 % |
| `residual_mv` | -1.31 mV | 0.80 mV |
| untrimmed spread, same samples | 0.63 % | 32.9 % |

The codes found have a sigma of about 8.5 steps, about 7 mV of gate difference, so the largest code (-23) leaves 8 of the 31 steps in reserve.
