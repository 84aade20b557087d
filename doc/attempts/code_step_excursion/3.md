# code_step_excursion, attempt 3

Circuit: `rudiv_keepalive` between the DAC's keep-alive output and OUT, a common-gate PMOS (lvt, 3/1 um, gate on VSS, body on its source) with a 50 x 50 um MIM capacitor (5 pF) from its source to VSS. The MIM capacitor holds its value over the code, unlike attempt 2's gate capacitor. This is the circuit that was kept.

Runs: first `signoff sim` of the codestep bench at every corner, steps 1 and 2 (and 4 for some sizes), on a working copy of 0f55ec8 with the filter in the top level, to size the PMOS and the capacitor. The worst of the three corners:

| PMOS W | C 42 um | 45 um | 46 um | 50 um | 55 um |
|---|---|---|---|---|---|
| 2 um | 15.9 mV | 11.2 mV | 12.0 mV | 19.8 mV | 30.0 mV |
| 3 um | 22.0 mV | | 15.8 mV | 10.6 mV | |
| 4 um | | 21.2 mV | | 14.1 mV | 13.1 mV |
| 8 um | | 30.9 mV | | | 18.2 mV |

Then `signoff run signoff/rudiv.toml` on the cells committed as 4d303bd (core, pairs and DAC extracted).

Result: 10.6 mV worst (ss_cold, 63 to 8, IN = 0), 9 of the 24 cases over 2.5 mV, against 75.7 mV and 18 cases before.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 to 63, IN = 0 | 6.70 | 7.99 | 4.66 |
| 63 to 8, IN = 0 | 6.82 | 10.60 | 10.13 |
| 8 to 63, IN = 4 uA | 2.18 | 3.15 | 2.15 |
| 63 to 8, IN = 4 uA | 1.52 | 1.02 | 3.95 |
| 16 to 32, IN = 0 | 2.16 | 3.05 | 1.14 |
| 31 to 32, IN = 4 uA | 0.59 | 0.59 | 1.06 |
| 32 to 31, IN = 4 uA | 1.01 | 0.58 | 1.83 |
| 8 to 9, IN = 4 uA | 0.07 | 0.01 | 0.15 |

Every other row that was met is still met in that run. The slowest OUT settles after a code change is 1.47 us (ss_cold, 63 to 8). The gm-C pole follows the copy mirror's gate pole in its square-root law but not the square-law pairs' own pole, which does not move with the code, and it tracks the capacitor's corner rather than the gate oxide's, so no one size suits all three corners.
