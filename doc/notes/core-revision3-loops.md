# The Revision 3 core's loops, drain error and overrange

The core has two loops. The follower and mirror loop holds D1 at OUT through M3/M4 and the mirror, and the drain-matching loop holds P6 at P5 through the amplifier and the M6C slice. The second is opened by a probe between HOLD and HOLDIN, which are separate ports of `rudiv_core`. The first has no break point inside the cell, so it is judged by the peaking of the response from IN to OUT, and the -3 dB frequency of that response is printed beside it in place of a crossover.

The figures below are from the extracted core and pairs, with M27/M28 at 2/4 um (see the note on the amplifier's output floor), `signoff sim signoff/rudiv.toml coreloop drain overrange` at tt, ss_cold and ff_hot.

## Drain-matching loop and peaking

Phase margin and crossover of the drain-matching loop, and the -3 dB frequency from IN to OUT. No point shows any peaking (0 dB, the response falls from its low-frequency value).

| Corner | Code | IN = 0 | IN = ID/2 | IN = ID | -3 dB from IN to OUT, IN = 0, ID/2, ID |
|---|---|---|---|---|---|
| tt | 8 | 90.8 deg at 0.65 MHz | 81.4 deg at 2.26 MHz | 77.6 deg at 3.49 MHz | 0.33, 0.71, 0.90 MHz |
| tt | 63 | 87.0 deg at 0.42 MHz | 81.3 deg at 1.57 MHz | 78.2 deg at 2.47 MHz | 2.72, 5.75, 7.38 MHz |
| ss_cold | 8 | 90.3 deg at 0.90 MHz | 80.9 deg at 2.92 MHz | 77.5 deg at 4.32 MHz | 0.33, 0.76, 0.96 MHz |
| ss_cold | 63 | 86.4 deg at 0.62 MHz | 80.7 deg at 2.13 MHz | 77.8 deg at 3.25 MHz | 2.73, 6.16, 7.94 MHz |
| ff_hot | 8 | 94.7 deg at 0.24 MHz | 85.2 deg at 1.31 MHz | 81.0 deg at 2.25 MHz | 0.35, 0.69, 0.87 MHz |
| ff_hot | 63 | 109.1 deg at 0.08 MHz | 84.9 deg at 0.78 MHz | 81.6 deg at 1.40 MHz | 2.79, 5.64, 7.28 MHz |

The loop's crossover follows the mirror current, which sets the amplifier's bias, so it is lowest at IN = 0 and ff_hot, code 63.

## Drain error

The drain bench reads I6 - I5 + g1 (V(D1) - V(OUT)) over the transfer staircase from the fingers of M5, M6 and M1. The same sum with I4 - I1 in place of I6 - I5 agrees within 0.4 nA, the difference being the start-up device's leakage into G.

| Corner | Code 8, largest | Code 63, largest | I6 - I5 alone, largest | HOLD - VBP over the sweep |
|---|---|---|---|---|
| tt | 10.2 nA | 9.9 nA | 4.1 nA | 0.2 to 51.4 mV |
| ss_cold | -17.8 nA | -10.4 nA | -11.9 nA | -10.3 to 25.0 mV |
| ff_hot | 21.4 nA | 22.7 nA | 10.4 nA | 34.1 to 150.8 mV |

## Overrange

IN falls in 10 ns from twice full scale at code 8 to ID/2. During the overload M3C is 125 to 210 mV in triode (D1 and OUT are high), and M28 and M30 leave saturation at ss_cold. The pole is the -3 dB frequency from IN to OUT at the end point.

| Corner | Back in saturation | OUT within 1 % | Limit, 0.2 us + 5.5 tau | Code-8 pole | HOLD within 2 mV |
|---|---|---|---|---|---|
| tt | 0.052 us | 1.062 us | 1.429 us | 0.712 MHz | 1.152 us |
| ss_cold | 0.102 us | 0.992 us | 1.350 us | 0.761 MHz | 1.022 us |
| ff_hot | 0.062 us | 1.092 us | 1.472 us | 0.688 MHz | 1.292 us |

HOLD is not within 2 mV by 0.2 us, as the overrange budget of rudiv architecture (Revision 3) also asked. HOLD tracks VBP, and VBP follows the mirror current, which settles with OUT at the code-8 pole, so HOLD settles with OUT's linear settling and not with the overload. It is printed and not held by a row.

## Bandwidth

Against Revision 2 on the extracted core (`.ci/run` on cf8d22c), the Revision 3 core (`.ci/run` on 7b1de61) reads 2.45 MHz against 2.61 MHz at the worst corner of `bandwidth`, and 2.13 MHz against 2.30 MHz at ss, 1.7 V and 85 C (`bandwidth_slow_hot`), so about 6 and 7 % lower.

The amplifier adds capacitance to P5 and P6 through its input gates, 75 fF each at tt and code 8 (Cgg of M21 and M22 from an operating point of the schematic core), and through wiring: the extracted P5 and P6 carry 141 and 145 fF against 131 and 134 fF in the Revision 2 layout of 8e968a4. That is about 86 fF on each node, which at the 7 % for each pF that rudiv architecture (Revision 3) gives on both nodes costs well under 1 %.

The rest is the loop itself. In the `ac` bench at ss, 1.7 V and 85 C, with the extracted core of this change, the bandwidth is 2.14 MHz. With HOLD joined to HOLDIN through 1 Gohm and HOLDIN held by 1 uF to VREG (the same operating point, the slice's gate frozen for ac) it is 2.38 MHz, and the low-frequency transresistance is 0.3 dB lower. Where the loop holds P6 at P5 it raises the mirror's output resistance, and above the loop's crossover (0.6 to 4 MHz) it no longer does, so the transresistance steps down near the channel's own corner. That study deck was made from the ac run folder and was not committed.

## Saturation margins

Every core device that works in saturation stays there from IN = 0 to ID at codes 8 and 63 at the three corners on the extracted core, but the amplifier's M23/M24 (M5 at I/25) keep only 25.6 mV at ss_cold, code 8, IN = 0, and 34 to 50 mV at tt. Design rule 3 of rudiv architecture asks 50 mV for every core device. The schematic, with one 8 um device each, gives them 55 mV at ss_cold. The layout draws each as two 4 um fingers, and where the 30 mV go between the two was not traced. Their drain sits at VBP plus M25's source-gate voltage, so a wider or shorter M25/M26 gives the margin back, at some cost in the amplifier's offset. Two tries, on the extracted netlist of 78e9021 with only M25/M26 edited (operating points at codes 8 and 63, IN = 0 and ID):

| M25/M26 | M23/M24 margin, least | Other |
|---|---|---|
| 12/2 um, as built | 25.6 mV (ss_cold) | `transfer_error_mismatch` 1.36 %FS (the `.ci/run` on 78e9021) |
| 24/2 um | 44.6 mV (ss_cold) | not run further |
| 12/1 um, redrawn | 59.6 mV (ss_cold), every device but the native M4C at least 59 mV | `transfer_error_mismatch` 2.53 %FS at ss_cold, code 8, sample 9, 2 of 120 over its 1.5 %FS |

The 12/1 um cascodes were drawn and run (`signoff sim signoff/rudiv.toml coreloop drain overrange model transfer` on the edited tree) and broke the transfer row over mismatch, because the shorter folding cascodes add their own offset to the amplifier. They were taken back. The margin stays listed in `signoff/pending`. The native diode M4C keeps 40 to 45 mV at ff_hot and IN = 0, as before (see the note on its margin).

Later runs corrected two points here. The 30 mV of margin that M23/M24 lose in the layout come from the kit's narrow-width |VT| on their 4 um fingers (see the note on rule 3 and narrow fingers). And the 12/1 um cascodes did not add offset of their own: on the same mismatch draws, M25/M26 of 3 to 7 um width or of 1 or 2 um length leave the transfer error unchanged. The redraw changed Magic's instance count and order, which reshuffles the fixed-seed draws, and sample 9 of the new set railed the drain-matching amplifier (see the note on the loop's range over mismatch).
