# code_step_excursion, attempt 1

Circuit: the DAC's keep-alive output IKA tied to OUT through a res_high_po resistor, with a MIM capacitor from IKA to VSS, so that the keep-alive reaches OUT through a first-order low-pass. Everything else as on 0f55ec8 (core, pairs and DAC extracted).

Run: `signoff sim` of the codestep bench at tt, steps 1 (8 to 63, IN = 0) and 2 (63 to 8, IN = 0), on a working copy of 0f55ec8 with the resistor and capacitor in the top level.

| R (0.35 um wide) | C | Step 1 | Step 2 |
|---|---|---|---|
| l = 10 um (about 11 kohm) | 35 x 35 um (2.5 pF) | 31.9 mV | 28.6 mV |
| l = 10 um (about 11 kohm) | 45 x 45 um (4 pF) | 19.2 mV | 15.3 mV |
| l = 10 um (about 11 kohm) | 55 x 55 um (6 pF) | 8.3 mV | 1.2 mV |
| l = 20 um (about 22 kohm) | 35 x 35 um | 15.0 mV | 10.3 mV |
| l = 20 um (about 22 kohm) | 45 x 45 um | 6.0 mV | 14.4 mV |
| l = 20 um (about 22 kohm) | 55 x 55 um | 13.8 mV | 40.8 mV |

Result: 8.3 mV at best at tt, against 57.7 mV before. The slow and fast corners were not run. The branch R + 1/(sC) hangs on OUT, and at 2.8 MHz it is about 15 kohm against OUT's 5.2 kohm at code 32, so it would take the bandwidth rows down (estimated, not simulated). The attempt was not carried further.
