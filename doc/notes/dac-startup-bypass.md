# OUT start-up and the gate-line bypass

## Cause

OUT follows ID, and ID follows the DAC gate line, which is filtered by XRF (200 kohm) and 30 pF to VDD. The capacitor holds the line near VDD during the supply ramp, so the line starts about 0.35 V above its final level and discharges through XRF into IREF. That current flows into the reference diodes' node, where it is subtracted from the 8 uA of IREF. At 20 us it was still 0.35 uA, so the diodes ran about 4 % low and IREF crept for tens of microseconds. OUT reached 1 % of its final value 42.5 us after the ramp at tt (startup bench, commit 48cab18), which left too little margin on the 50 us row.

The first bypass was a PMOS across XRF with its body on VDD. With its source near 0.6 V it saw about 1.2 V of reverse body bias, its threshold rose to about 0.85 V, and it barely conducted. OUT still needed 40.5 us.

## Fix

XMSU, an nfet_01v8 of W/L = 2/0.15, now shorts XRF while BYPASS is high. BYPASS is the inverse of HOLD, a 3 pF node charged by a tenth of a unit current from the gate line. HOLD therefore only rises once IREF flows, and it crosses the inverter threshold about 11 us after the end of the ramp at tt. Until then the line follows the diodes directly, so when XMSU opens the line is already at IREF and only its charge injection (an estimated 30 uV) is left to the filter. In operation HOLD sits at VDD, BYPASS at VSS and XMSU is off with Vgs near -0.55 V.

| Corner | out_settle_us | settle_us (bias) | out_final_v |
|---|---|---|---|
| tt | 3.13 | 0 | 0.1505 |
| ss_cold | 3.81 | 0 | 0.1311 |
| ff_hot | 2.43 | 0 | 0.1747 |

The bypass leaves no trace at the operating point. At tt, in_pa is 8.667 pA/rtHz with and without it, and psrr_db at 100 kHz is 47.66 dB (tt), 45.06 dB (ss_cold) and 49.22 dB (ff_hot) against 47.58, 44.98 and 49.11 dB before the DAC changes.
