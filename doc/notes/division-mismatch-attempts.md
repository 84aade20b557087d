# Untrimmed division over mismatch

The row `division_mismatch` holds the spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63 at 10 % in every one of 20 fixed-seed samples at tt, before trim. It stays unmet. The spread comes from one offset on the gate difference of the triode pair (threshold offsets of both square-law pairs, of M1/M2 and of M3/M4, plus the core mirror's ratio error times M1's overdrive), which moves the code-8 gain most. The offset trim removes it, and `trim_division` holds the trimmed spread to the same 10 %.

## Attempts

| Attempt | Circuit | Worst of 20 | Over 10 % | Run |
|---|---|---|---|---|
| 1 | first cut, M1's gate on MID, mirror 200/1 um | 54.5 % | not recorded | `signoff run` on d783e40 |
| 2 | Revision 2, both gates driven, mirror 200/2 um with replica cascode bias | 22.4 % (mean 8.7 %) | 6 | `signoff sim ... channel --samples 20` at tt on 5ff48f1 |
| 3 | as 2, mirror 400/4 um (ratio sigma 0.42 % against about 0.65 %) | 15.2 % | 4 | `signoff sim ... channel ac --samples 20` at tt on 60ee008 with the mirror, its tenth copy M11 and the start-up copy XMSR scaled to L = 4 um |

With the final DAC, whose copy of ID comes from a second array of units, the signed-off run on 8b21944 reads 32.9 % worst with 7 of 20 samples over 10 %, because the two unit arrays add their own code-dependent mismatch (0.4 to 2.4 % over the codes) to the gate difference. After the trim the same 20 samples spread by 1.3 % at most (`trim_division`).

With the core and the square-law pairs extracted (`signoff run` on cf8d22c) the untrimmed spread reads 24.4 % worst, with 10 of 20 samples over 10 %, and the trimmed spread 1.19 % at most. The fingers of the drawn devices draw their mismatch one by one, so these are other samples than the schematic's.

Attempt 3 halves the mirror's share but leaves the threshold offsets, so four samples still miss, and its 18 pF on PG takes the bandwidth to 1.19 MHz at tt against the 2 MHz of the `bandwidth` row. It was dropped. Sizing alone cannot bring the untrimmed spread under 10 %, because about 2 mV of gate-difference offset already moves the code-8 gain by 4 %, and the pairs' threshold offsets alone are of that size (see the note on mismatch of the core).

With the Revision 3 core (drain-matching amplifier) and the pairs extracted, the `.ci/run` on 7b1de61 reads 18.8 % worst untrimmed, with 6 of 20 samples over 10 %, and 1.34 % at most after the trim. The row now carries its three attempts as `out_of_reach`, one record a file in `doc/attempts/division_mismatch/`, so it is printed as unmet and stays in `signoff/pending`. The first form of that entry named the attempts in words instead of files, and signoff refused it in the `.ci/run` on 8a70b6b ("there is no file"), which the run's spec lines showed and which was read only in the run on cf40deb.

With M27/M28 of the drain-matching amplifier at 2/4 um (see the note on the amplifier's output floor), the `.ci/run` on 78e9021 reads 18.9 % worst untrimmed, with 9 of 20 samples over 10 %, and 1.56 % at most after the trim.
