# Transfer error over mismatch at code 8

The row `transfer_error_mismatch` holds the transfer error at codes 8 and 63 to 1.5 %FS in every one of 20 fixed-seed samples at tt, ss_cold and ff_hot. On the schematics it stayed unmet in one of 120 runs, sample 7 at ss_cold and code 8.

With the core and the square-law pairs extracted the row is met, at 1.18 %FS worst (ss_cold, code 8, sample 5) and with no run over 1.5 %FS (`signoff run` on cf8d22c). The circuit did not change. Each finger of a drawn device now draws its own mismatch, so the same seeds give other samples, and the margin at ss_cold and code 8 stays thin. The record below is kept for that reason.

## Cause

In that sample the core nearly switches off at IN = 0. The operating point (commit 4b44b18) has 2.7 uA in M1 and the mirror instead of about 27 uA, Vds1 = 4.1 mV against Vds2 = 6.2 mV, and OUT at 6.2 mV instead of about 40 mV. The equaliser offset δ = Vds2 - Vds1 = 2.1 mV comes from the follower threshold offset (1.1 mV, M3 against M4) and from the mirror ratio (M6 carries 3 % less than M5), which the followers turn into another 0.9 mV because they work in weak inversion at that current. The error current g1 δ (about 1.4 uA) then cancels most of the keep-alive current (1.77 uA at the ss_cold LSB), so OUT bends at the bottom of the sweep: the residual from the best-fit line runs from +3.4 mV at IN = 0 through -1.3 mV to +2.2 mV at IN = ID. This is the failure that the keep-alive guards against (the design review's case R3), reached here because the current per unit of signal at IN = 0 is low and both offsets grow as the devices go deeper into weak inversion.

## Attempts

| Attempt | Circuit | Worst of the mismatch runs | Run |
|---|---|---|---|
| 1 | first cut | 9.25 %FS (ff_hot, code 8, sample 6), 49 of 120 runs over | `signoff run` on d783e40 |
| 2 | Revision 2 | 2.20 %FS (ss_cold, code 8, sample 7), 1 of 120 over; ff_hot 0.84 %FS worst | `signoff sim ... transfer --samples 20` at each corner on 4b44b18 |
| 3 | Revision 2 with the followers M3/M4 at twice the area, 160/2 um or 320/1 um | 2.02 and 1.83 %FS on the same sample | that sample's deck from attempt 2 with the core changed, by ngspice; `signoff sim ... ac --corner ss_cold` on 0c7e034 with the same change |

Attempt 3 removes only part of δ, because the mirror's share stays, and it costs bandwidth. At ss, 1.7 V and 85 C the bandwidth fell from 2.34 MHz to 1.96 MHz (160/2 um, below the 2 MHz row) and 2.08 MHz (320/1 um). It was dropped.

## Next step

The offset must be small against the keep-alive at IN = 0 and code 8. A larger keep-alive (ID/2 instead of ID/4) halves the relative effect but moves the offset and the gain centring of every code, so rule 4 and the full-scale design would change with it. Alternatively the followers and the mirror could carry a fixed share of extra current at IN = 0 that does not enter OUT, which needs a matched pair of sinks whose own mismatch adds to the signal. Neither is built.
