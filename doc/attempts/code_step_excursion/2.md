# code_step_excursion, attempt 2

Circuit: the DAC's keep-alive reaches OUT through a common-gate PMOS (lvt, L = 1 um, gate on VSS, body on its source), with an NMOS gate capacitor (lvt, 20 x 20 um, about 3.4 pF) from its source to VSS. The filter's pole is gm/C, and gm grows with the square root of the keep-alive, as the copy mirror's gate pole does. Everything else as on 0f55ec8 (core, pairs and DAC extracted).

Run: `signoff sim` of the codestep bench at tt, ss_cold and ff_hot, steps 1, 2 and 4, on a working copy of 0f55ec8 with the filter in the top level.

| PMOS W | Corner | Step 1 | Step 2 | Step 4 |
|---|---|---|---|---|
| 2 um | tt | 7.5 mV | 10.6 mV | 3.9 mV |
| 2 um | ss_cold | 4.5 mV | 6.8 mV | 1.3 mV |
| 2 um | ff_hot | 12.6 mV | 17.8 mV | 10.1 mV |
| 4 um | tt | 18.7 mV | 19.8 mV | 11.4 mV |
| 4 um | ss_cold | 14.0 mV | 14.9 mV | 7.5 mV |
| 4 um | ff_hot | 26.5 mV | 28.4 mV | 19.4 mV |

Result: 17.8 mV worst (ff_hot, 63 to 8), against 75.7 mV before. Larger gate capacitors (24 and 28 um square) are outside the lvt NMOS model's bins and did not run. At 0.5 to 0.9 V on its gate the capacitor sits close to threshold at the low codes, so its value moves with the code as well as with the corner.
