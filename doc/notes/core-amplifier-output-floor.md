# Floor of the drain-matching amplifier's output

## Cause

The amplifier's output branch ends in a self-cascoded NMOS mirror, M28 under M30 on HOLD, with M27 under M29 as its diode. The lowest HOLD that keeps M30 saturated is about NA - VT30, and NA is M27's gate-source voltage. M27 and M28 were 1/8 um, so at the amplifier's few microamps they ran near 0.5 V of overdrive and NA sat at 0.95 to 1.1 V at ss_cold. HOLD must rest near VBP, which falls as the mirror current rises, and at ss_cold, code 8, the two met at the top of the range. Operating points of the extracted core (the overrange bench's deck at ss_cold, IN raised in steps at code 8) gave these margins of M30:

| IN | OUT | HOLD | VBP | NA | M30 Vds - Vdsat |
|---|---|---|---|---|---|
| ID/2 | 0.132 V | 0.554 V | 0.553 V | 0.954 V | 115 mV |
| 3ID/4 | 0.179 V | 0.511 V | 0.516 V | 0.996 V | 41 mV |
| ID | 0.225 V | 0.477 V | 0.486 V | 1.029 V | -14 mV |
| 2ID | 0.408 V | 0.385 V | 0.420 V | 1.110 V | -139 mV |

So M30 left saturation inside the normal range, and after the overload of the overrange bench it came back only once OUT had settled below about 0.19 V, 0.262 us after the fall, against the 0.2 us of the `overrange_saturation` row. The drain error still met its row (32.8 nA at ss_cold), and the amplifier's gain fell where M30 was in triode.

## Fix

M27 and M28 are now 2/4 um, eight times the W/L, so their overdrive is about a third of what it was and NA sits about 0.2 V lower. M27's own margin is VT27 - VT29 - Vov29 in a self-cascode and does not depend on its overdrive, so it keeps its saturation. The layout draws the same two rows of two fingers each, 1 um wide and 4 um long in place of 0.5 by 8, and the cell keeps its outline.

On the extracted core at the three corners (`signoff sim signoff/rudiv.toml coreloop drain overrange` on the working tree before the change was committed) the devices are back in saturation 0.052 to 0.102 us after the fall, and the drain error is 10.2, 17.8 and 22.7 nA at tt, ss_cold and ff_hot (it was 11.2, 32.8 and 21.4 nA). The drain-matching loop's phase margin rose from 73.3 to 77.5 deg at worst.

The channel's rows in the `.ci/run` on 78e9021, against the run on 1388f1e before the change: transfer error over mismatch 1.36 against 1.17 %FS worst (limit 1.5), untrimmed division over mismatch 18.9 % with 9 of 20 samples over 10 % against 18.8 % with 6, trimmed division 1.56 against 1.34 %, noise 8.30 against 8.11 pA/rtHz, model agreement 0.69 against 0.64 %FS. The mismatch rows moved most. That was not traced further; M27/M28 keep their gate area but run at about a third of their former overdrive, so the same threshold mismatch gives them about three times the current mismatch, which is the likely cause. Every binding row is still met.
