# Range of the drain-matching loop over mismatch

## Cause

The drain-matching amplifier holds P6 at P5 by moving the gate of the M6C slice. With the slice at a fifth of M6C (100 of 500 um) it could not lift P6 far enough in some mismatch samples. The slice then turned off, HOLD ran to its rail and P6 stayed a few mV above P5, so the code-8 transfer bowed at the bottom of the sweep. A 60-sample run of the transfer bench on d111355 found such a sample at 2.28 %FS (ss_cold, code 8, sample 55), and the drain bench over the CI's own 20 samples at tt on d56a04d shows one already (sample 9, HOLD 411 mV above VBP at IN = 0).

Two things used up the slice's range. The first is systematic. M6C ends on G and M5C on PG, about 0.4 V higher, so with the slice's gate on VBP P6 sits below P5, and the slice must be throttled to lift it. The second is the amplifier's own offset, which the loop copies onto P6 - P5. We opened the loop on the extracted core (HOLDIN forced to VBP + dh, operating points at codes 8 and 63, IN = 0 and ID, study deck under `build/`, not committed) and read P6 - P5:

| Corner, code, IN | slice on VBP | slice off (dh = +200 mV) |
|---|---|---|
| tt, 8, 0 | -5.1 mV | +4.4 mV |
| ss_cold, 8, ID | +1.9 mV | +12.3 mV |
| ff_hot, 63, 0 | -10.7 mV | -0.25 mV |

At ff_hot, code 63, IN = 0 the slice could not bring P6 even up to P5. The nominal loop sat with HOLD 151 mV above VBP and the slice nearly off, and every sample whose amplifier wanted P6 above P5 railed.

The amplifier's offset was larger than the plan's 2 mV. In closed loop P6 - P5 is minus the input offset, and over the 20 samples at tt it spread by 3.0 mV (one sigma) at IN = 0 and 2.1 mV at IN = ID. Most of it came from M23/M24. They are pfet_01v8_lvt, whose threshold mismatch coefficient in the kit (10.9 mV um) is twice the lvt NMOS's, they were 16 um2 each, and in a folded cascode their offset reaches the input scaled only by gm23/gm21, about 0.7 at IN = 0. The input pair (20 um2 each) added about 1.7 mV.

## Fix

1. **Slice at three fifths.** M6S is now 300 of the 500 um (M6C keeps 200 um on VBP), so turning it off lifts P6 by about 40 mV where it lifted 10. The loop now balances with HOLD 6 to 22 mV above VBP at IN = 0 and 4 mV below to 10 mV above it at IN = ID. Each M6C unit of five fingers has HOLDIN on the first, third and fifth, so the slice and the rest still share the unit's centroid.
2. **HOLD tied to VBP by 2 pF** (XCHV, a 32 by 32 um MIM over the cascode rows). A larger slice alone cost bandwidth. Above the loop's crossover the slice's gate stayed where the amplifier left it while VBP moves with the signal current, so the slice stopped acting as part of the cascode and the transresistance stepped down near the channel's own corner. Through the capacitor HOLD follows VBP above the crossover, and below it the amplifier still sets HOLD.
3. **Amplifier offset.** M23/M24 are 16/4 um on 8 um fingers (four times the area) and M21/M22 40/1 um (twice). The offset spreads by 1.9 to 2.4 mV at IN = 0 and 1.5 to 1.8 mV at IN = ID over 20 samples (schematic, `signoff sim` at the three corners). The 8 um fingers also keep M23/M24 out of the kit's narrow-width |VT| (see the note on rule 3).

## What else was tried

Each try was a `signoff sim` of the channel on the schematic core at ss, 1.7 V and 85 C (`ac` bench, the crossing that the `bandwidth_slow_hot` row holds), against 2.18 MHz for the core as built. Where the extracted core was run, it reads about 0.04 MHz lower.

| Change | Bandwidth | Result |
|---|---|---|
| slice at 200 um | 2.07 MHz | turning the slice off lifts P6 only 8 mV past P5 at ff_hot, code 63, IN = 0, under 4.5 sigma of the offset |
| slice at 300 um | 1.95 MHz (extracted 1.91) | range enough, bandwidth row missed |
| slice at 300 um, 3 pF from HOLD to VREG | 2.15 MHz | the loop slows, and the code-8 bandwidth at IN = ID/2 falls by a third (0.46 MHz at ss_cold) |
| slice at 300 um, M14 4 um wide (VBP lower) | extracted 2.05 MHz | at ff_hot the core is back in saturation only 0.55 us after overrange, and with M14 at 3 um M5C stays in triode |
| slice at 300 um, the amplifier at twice its current | 2.05 MHz | over the plan's 10 uA of amplifier bias |
| slice at 300 um on L = 0.5 um | 2.17 to 2.28 MHz | loop phase margin 45 to 60 deg, and the short slice's lower \|VT\| puts HOLD 110 to 170 mV above VBP |
| M5C, M6C and M15 at L = 2 um, slice at 200 um | 2.08 MHz | the systematic spread of P6 - P5 halves (12.6 to 6.9 mV), but M5/M6 keep only 40 mV of Vds - Vdsat |
| slice at 300 um, 1, 2 or 3 pF from HOLD to VBP | 2.17, 2.20, 2.24 MHz | kept at 2 pF |

With the offset fix the chosen core reads 2.14 MHz on the schematic.

## Result

The `.ci/run` on 174a107 (core and pairs extracted) meets every row that was met before, and the new rows:

| Figure | Before (.ci/run on 78e9021) | Now |
|---|---|---|
| spread of HOLD - VBP at IN = 0, code 8, one sigma over 20 samples (`hold_spread`) | 88 mV at tt, with a railed sample (drain bench on d56a04d) | 5.2, 5.5 and 5.2 mV at tt, ss_cold and ff_hot |
| transfer error over mismatch, worst | 1.36 %FS | 1.23 %FS |
| drain error, worst corner | 22.7 nA | 12.0 nA |
| least Vds - Vdsat of the saturated core devices (`core_saturation_margin`) | 25.6 mV | 58.5 mV (M3C, ss_cold) |
| phase margin of the drain-matching loop, least | 77.5 deg | 82.0 deg |
| bandwidth, worst corner | 2.45 MHz | 2.31 MHz |
| bandwidth at ss, 1.7 V, 85 C | 2.14 MHz | 2.08 MHz |
| noise at 100 kHz, worst corner | 8.30 pA/rtHz | 8.14 pA/rtHz |

The limit of `hold_spread` comes from the plan's output range for the amplifier, VBP - 50 mV to VBP + 100 mV. The nominal HOLD - VBP at IN = 0 and code 8 is 11.8, 6.1 and 22.0 mV at tt, ss_cold and ff_hot (drain bench, read from the run folders of `signoff run` on a77507b, the same cells and table as the CI run), so the nearest edge is 56 mV away (ss_cold), and a 4.5th of that is 12.4 mV. The row holds the sigma at 12 mV. Over that range every amplifier device stays saturated: the least Vds - Vdsat over the sweep is 188 mV for M30 (ss_cold) and 161 mV for M26 (ff_hot). At IN = ID HOLD spreads less (3.5 to 3.8 mV) and its nominal sits 46 mV from the lower edge at ss_cold.

The slower bandwidth margin at ss, 1.7 V and 85 C (4 %, was 7 %) is the price of the larger slice and of M23/M24 on PG. A 3 pF capacitor would buy about 0.75 % more.

## The remaining tail

`make tail` on 81cb7da (the same cells) ran the transfer bench at code 8 over 200 samples at each corner (`doc/mismatch-tail.md`). No sample passes 1.5 %FS. The worst are 1.03 %FS at tt, 1.50 %FS at ss_cold (sample 76) and 0.74 %FS at ff_hot. In sample 76 the loop holds, with HOLD 24 mV above VBP at IN = 0 (the 76 samples at ss_cold spread by 5.7 mV about 6.3 mV). Its follower pair is 1.7 mV off (2.8 sigma of the 0.61 mV spread), so g1 times that offset and I6 - I5 take 1.24 uA at IN = 0 of the 2 uA of keep-alive at code 8, and OUT near IN = 0 bends. That is the keep-alive margin of design rule 4 and the review's R3, which this change leaves as it was. It was read from the study copy of the drain bench (P6 - P5 and the follower offset saved) over samples 1 to 76 at ss_cold on the extracted core.
