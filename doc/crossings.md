# Crossings

rudiv is signed off at three corners. The typical one is tt at 1.8 V and 27 C, and the two extremes pair slow transistors with high resistors and capacitors, 1.7 V and -20 C (ss_cold), and fast transistors with low ones, 1.9 V and 85 C (ff_hot). A crossing takes one condition of an extreme against the others, such as slow transistors when hot, or the resistors swapped. The swap matters more here than in most blocks because the LSB comes from VREG across res_high_po, so a resistor corner moves ID by about 15 % at every code, and with it v on the square-law pairs, the DAC compliance and the load on the regulator. Before the corners are closed, each block's shortest bench is run once at every crossing. A block that fails there is mended and the case kept as a row, or listed.

## Benches

| Block | Cells | Bench | Figures |
|---|---|---|---|
| Bias | `rudiv_bias` | startup | `settle_us`, `ib_final_ua` |
| Regulator | `rudiv_ldo` | loop, codes 8 and 63 | `phase_margin_deg`, `unity_mhz` |
| DAC | `rudiv_dac` | dac | `dnl_lsb`, `inl_lsb`, `lsb_ua`, `ika_ratio` |
| Square-law pairs and core | `rudiv_ivpair`, `rudiv_core` | transfer, codes 8 and 63 | `error_pct`, `offset_mv` |
| Core drain matching | `rudiv_core` | drain, codes 8 and 63 | `error_na`, `margin_mv`, `hold_vbp_low_*_mv`, `hold_vbp_high_*_mv` |
| Whole channel | `rudiv` | channel | `fullscale_v`, `division_pct` |

## Cases

| Run | Process | VDD | Temperature | Res and cap | Benches | signoff sim arguments |
|---|---|---|---|---|---|---|
| ss_1v7_85 | ss | 1.7 V | 85 C | high | the six, and ac | `--corner ss_cold --at temp=85` |
| ff_1v9_m20 | ff | 1.9 V | -20 C | low | the six | `--corner ff_hot --at temp=-20` |
| ff_1v7_85 | ff | 1.7 V | 85 C | low | the six | `--corner ff_hot --at vdd=1.7` |
| tt_rc_high | tt | 1.8 V | 27 C | high | the six | `--corner tt_rc_high` |
| tt_rc_low | tt | 1.8 V | 27 C | low | the six | `--corner tt_rc_low` |
| ss_cold_rc_low | ss | 1.7 V | -20 C | low | the six | `--corner ss_cold_rc_low` |
| ff_hot_rc_high | ff | 1.9 V | 85 C | high | the six | `--corner ff_hot_rc_high` |
| ss_cold_rc_low_trim | ss | 1.7 V | -20 C | low | dac and transfer at code 63, trim = +31 | `--corner ss_cold_rc_low --at code=63 --at trim=31` |

The ac bench runs at ss, 1.7 V and 85 C because the output resistance, and with it the load of the equaliser loop on OUT, is largest there. The trim case puts XP at its highest. With res low at ss the LSB is about 15 % high, and the full positive trim adds about 8 uA into XP, so the DAC's compliance and the upper device of the XP pair are at their limits together.

## Running

`make crossings` runs every case with `signoff sim` with no mismatch and two jobs (`make crossings JOBS=N` for more), on the netlists that the sign-off configuration names (the core and the pairs extracted, the other blocks from their schematics). Temperature and supply are set by `--at` on a CI corner. The swapped corners are in `crossings/rudiv.toml`, which includes the sign-off configuration and adds them. It is kept outside `signoff/` because CI runs every configuration there. Each case writes `build/crossings/RUN.log`, its arguments, its exit status and a copy of signoff's own table of the run (`spec/table.md`), and `tcl/record.tcl` quotes them, with the row lines of each log, table by table, in `build/crossings/record.md`, headed by the commit that was run.

Every case is run even after a failure. Which rows are met, missed or not measured is signoff's to say, in its table. The target fails only when a case left no table or no exit status, or signoff sim stopped with an exit status above 1; a missed row (exit status 1) is shown in the table and does not fail it. The rows are those of the specification, so a row bound at tt alone is still judged. For example, `fullscale` is held only at tt because full scale moves with the threshold voltages, and it shows as missed at most crossings.

## Record

The record below was made by `make crossings JOBS=8` on commit f35a50e, the cells with the larger slice of M6C and the capacitor from HOLD to VBP, with the core and the square-law pairs extracted and the other blocks from their schematics, no mismatch. It took 5.3 minutes (13 minutes of CPU time).

No simulation failed, and no block stops working at a crossing. Every row that binds at every corner holds at every crossing: transfer error at most 0.28 %FS (tt with res and cap high), division at most 1.27 % (ss, 1.7 V, 85 C), regulator phase margin at least 67.2 deg (tt with res and cap low), the bias settled before the end of the ramp and OUT within 3.8 us of it, and the core's drain error at most 12.0 nA (ff, 1.9 V, 85 C with res and cap high) against the 50 nA of `drain_error`. Over the drain bench's sweeps HOLD stays between 2.1 mV below VBP (ss with res and cap low) and 24.7 mV above it (ff, 1.7 V, 85 C), and every saturated core device keeps at least 61.6 mV of Vds - Vdsat (ss with res and cap low), against the 50 mV of design rule 3. The only row that misses is `fullscale`, which the specification holds at the typical corner alone, because full scale follows the LSB and the threshold voltages: it reads 0.182 V (ss, res low) to 0.339 V (ff, res high) over the crossings.

The DAC rows are drawn over mismatch samples only, so signoff's tables below have no DAC row. The dac bench's own lines in the logs give DNL at most 0.0025 LSB and INL at most 0.017 LSB for ID and for its copy over the crossings (ff, 1.7 V, 85 C), and in the trim case DNL 0.0010 and INL 0.0093 LSB.

The bandwidth at ss, 1.7 V and 85 C is 2.08 MHz, 4 % above the 2 MHz of the `bandwidth` row, and the row of our own, `bandwidth_slow_hot`, holds this case at every run of CI. It was 2.14 MHz with the slice at a fifth of M6C (commit ac3e67f). The note on the loop's range over mismatch has where the 3 % went.

The tables below are `build/crossings/record.md` as the record writer wrote it.

Run on commit f35a50e.

### ss_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel ac --corner ss_cold --at temp=85 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.262025 %FS (at most 1.5) at ss_cold code=63 temp=85.0; 2 values from 0.23508 to 0.26203
    row offset, measured on the schematic: 55.0247 mV (no limit) at ss_cold code=8 temp=85.0; 2 values from 54.102 to 55.025
    row bandwidth, met on the schematic: 2.07681 MHz (at least 2) at ss_cold temp=85.0
    row fullscale, missed on the schematic: 0.306543 V (at least 0.225, at most 0.275) at ss_cold temp=85.0
    row division, met on the schematic: 1.27249 % (at most 10) at ss_cold temp=85.0
    row regulator_phase_margin, met on the schematic: 78.5897 deg (at least 45) at ss_cold code=8 temp=85.0; 2 values from 78.59 to 91.718
    row startup, met on the schematic: 0 us (at most 50) at ss_cold temp=85.0
    row out_settle, met on the schematic: 3.82233 us (at most 50) at ss_cold temp=85.0
    row drain_error, met on the schematic: 6.75586 nA (at most 50) at ss_cold temp=85.0
    row core_saturation_margin, met on the schematic: 65.4952 mV (at least 50) at ss_cold temp=85.0
    row bandwidth_slow_hot, met on the schematic: 2.07681 MHz (at least 2) at ss_cold temp=85.0

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.26203 | %FS | ss_cold code=63 temp=85.0 | 0.23508 | 0.26203 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 55.025 | mV | ss_cold code=8 temp=85.0 | 54.102 | 55.025 | measured on the schematic (stretch) |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA | at least 2 | 2.0768 | MHz | ss_cold temp=85.0 | 2.0768 | 2.0768 | met on the schematic |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.30654 | V | ss_cold temp=85.0 | 0.30654 | 0.30654 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.2725 | % | ss_cold temp=85.0 | 1.2725 | 1.2725 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 78.59 | deg | ss_cold code=8 temp=85.0 | 78.59 | 91.718 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold temp=85.0 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.8223 | us | ss_cold temp=85.0 | 3.8223 | 3.8223 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 6.7559 | nA | ss_cold temp=85.0 | 6.7559 | 6.7559 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 65.495 | mV | ss_cold temp=85.0 | 65.495 | 65.495 | met on the schematic |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA, slow transistors at 1.7 V and 85 C | at least 2 | 2.0768 | MHz | ss_cold temp=85.0 | 2.0768 | 2.0768 | met on the schematic |

### ff_1v9_m20

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot --at temp=-20 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.228837 %FS (at most 1.5) at ff_hot code=63 temp=-20.0; 2 values from 0.2172 to 0.22884
    row offset, measured on the schematic: 45.4949 mV (no limit) at ff_hot code=8 temp=-20.0; 2 values from 45.279 to 45.495
    row fullscale, missed on the schematic: 0.20957 V (at least 0.225, at most 0.275) at ff_hot temp=-20.0
    row division, met on the schematic: 0.184906 % (at most 10) at ff_hot temp=-20.0
    row regulator_phase_margin, met on the schematic: 71.6861 deg (at least 45) at ff_hot code=8 temp=-20.0; 2 values from 71.686 to 83.779
    row startup, met on the schematic: 0 us (at most 50) at ff_hot temp=-20.0
    row out_settle, met on the schematic: 2.36327 us (at most 50) at ff_hot temp=-20.0
    row drain_error, met on the schematic: 6.03015 nA (at most 50) at ff_hot temp=-20.0
    row core_saturation_margin, met on the schematic: 62.1902 mV (at least 50) at ff_hot temp=-20.0

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22884 | %FS | ff_hot code=63 temp=-20.0 | 0.2172 | 0.22884 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 45.495 | mV | ff_hot code=8 temp=-20.0 | 45.279 | 45.495 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.20957 | V | ff_hot temp=-20.0 | 0.20957 | 0.20957 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.18491 | % | ff_hot temp=-20.0 | 0.18491 | 0.18491 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 71.686 | deg | ff_hot code=8 temp=-20.0 | 71.686 | 83.779 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot temp=-20.0 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.3633 | us | ff_hot temp=-20.0 | 2.3633 | 2.3633 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 6.0301 | nA | ff_hot temp=-20.0 | 6.0301 | 6.0301 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 62.19 | mV | ff_hot temp=-20.0 | 62.19 | 62.19 | met on the schematic |

### ff_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot --at vdd=1.7 --samples 0`

Exit status 0.

    row transfer_error, met on the schematic: 0.201497 %FS (at most 1.5) at ff_hot code=63 vdd=1.7; 2 values from 0.18522 to 0.2015
    row offset, measured on the schematic: 61.1064 mV (no limit) at ff_hot code=8 vdd=1.7; 2 values from 60.113 to 61.106
    row fullscale, met on the schematic: 0.273752 V (at least 0.225, at most 0.275) at ff_hot vdd=1.7
    row division, met on the schematic: 1.17655 % (at most 10) at ff_hot vdd=1.7
    row regulator_phase_margin, met on the schematic: 69.4101 deg (at least 45) at ff_hot code=8 vdd=1.7; 2 values from 69.41 to 79.842
    row startup, met on the schematic: 0 us (at most 50) at ff_hot vdd=1.7
    row out_settle, met on the schematic: 2.55 us (at most 50) at ff_hot vdd=1.7
    row drain_error, met on the schematic: 11.9469 nA (at most 50) at ff_hot vdd=1.7
    row core_saturation_margin, met on the schematic: 63.8045 mV (at least 50) at ff_hot vdd=1.7

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.2015 | %FS | ff_hot code=63 vdd=1.7 | 0.18522 | 0.2015 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 61.106 | mV | ff_hot code=8 vdd=1.7 | 60.113 | 61.106 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.27375 | V | ff_hot vdd=1.7 | 0.27375 | 0.27375 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.1765 | % | ff_hot vdd=1.7 | 1.1765 | 1.1765 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 69.41 | deg | ff_hot code=8 vdd=1.7 | 69.41 | 79.842 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot vdd=1.7 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.55 | us | ff_hot vdd=1.7 | 2.55 | 2.55 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 11.947 | nA | ff_hot vdd=1.7 | 11.947 | 11.947 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 63.804 | mV | ff_hot vdd=1.7 | 63.804 | 63.804 | met on the schematic |

### tt_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner tt_rc_high --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.276979 %FS (at most 1.5) at tt_rc_high code=63; 2 values from 0.25789 to 0.27698
    row offset, measured on the schematic: 49.3171 mV (no limit) at tt_rc_high code=8; 2 values from 48.935 to 49.317
    row fullscale, missed on the schematic: 0.279978 V (at least 0.225, at most 0.275) at tt_rc_high
    row division, met on the schematic: 0.419154 % (at most 10) at tt_rc_high
    row regulator_phase_margin, met on the schematic: 81.2969 deg (at least 45) at tt_rc_high code=8; 2 values from 81.297 to 94.053
    row startup, met on the schematic: 0 us (at most 50) at tt_rc_high
    row out_settle, met on the schematic: 3.53816 us (at most 50) at tt_rc_high
    row drain_error, met on the schematic: 5.96083 nA (at most 50) at tt_rc_high
    row core_saturation_margin, met on the schematic: 64.8595 mV (at least 50) at tt_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.27698 | %FS | tt_rc_high code=63 | 0.25789 | 0.27698 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 49.317 | mV | tt_rc_high code=8 | 48.935 | 49.317 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.27998 | V | tt_rc_high | 0.27998 | 0.27998 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.41915 | % | tt_rc_high | 0.41915 | 0.41915 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 81.297 | deg | tt_rc_high code=8 | 81.297 | 94.053 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_high | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.5382 | us | tt_rc_high | 3.5382 | 3.5382 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 5.9608 | nA | tt_rc_high | 5.9608 | 5.9608 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 64.859 | mV | tt_rc_high | 64.859 | 64.859 | met on the schematic |

### tt_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner tt_rc_low --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.215451 %FS (at most 1.5) at tt_rc_low code=63; 2 values from 0.19599 to 0.21545
    row offset, measured on the schematic: 49.541 mV (no limit) at tt_rc_low code=8; 2 values from 48.975 to 49.541
    row fullscale, missed on the schematic: 0.224936 V (at least 0.225, at most 0.275) at tt_rc_low
    row division, met on the schematic: 0.8378 % (at most 10) at tt_rc_low
    row regulator_phase_margin, met on the schematic: 67.2259 deg (at least 45) at tt_rc_low code=8; 2 values from 67.226 to 79.269
    row startup, met on the schematic: 0 us (at most 50) at tt_rc_low
    row out_settle, met on the schematic: 2.55512 us (at most 50) at tt_rc_low
    row drain_error, met on the schematic: 5.93366 nA (at most 50) at tt_rc_low
    row core_saturation_margin, met on the schematic: 64.8626 mV (at least 50) at tt_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.21545 | %FS | tt_rc_low code=63 | 0.19599 | 0.21545 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 49.541 | mV | tt_rc_low code=8 | 48.975 | 49.541 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.22494 | V | tt_rc_low | 0.22494 | 0.22494 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.8378 | % | tt_rc_low | 0.8378 | 0.8378 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 67.226 | deg | tt_rc_low code=8 | 67.226 | 79.269 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_low | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.5551 | us | tt_rc_low | 2.5551 | 2.5551 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 5.9337 | nA | tt_rc_low | 5.9337 | 5.9337 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 64.863 | mV | tt_rc_low | 64.863 | 64.863 | met on the schematic |

### ss_cold_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ss_cold_rc_low --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.220002 %FS (at most 1.5) at ss_cold_rc_low code=63; 2 values from 0.20081 to 0.22
    row offset, measured on the schematic: 40.076 mV (no limit) at ss_cold_rc_low code=8; 2 values from 39.76 to 40.076
    row fullscale, missed on the schematic: 0.181553 V (at least 0.225, at most 0.275) at ss_cold_rc_low
    row division, met on the schematic: 0.56611 % (at most 10) at ss_cold_rc_low
    row regulator_phase_margin, met on the schematic: 68.7643 deg (at least 45) at ss_cold_rc_low code=8; 2 values from 68.764 to 81.275
    row startup, met on the schematic: 0 us (at most 50) at ss_cold_rc_low
    row out_settle, met on the schematic: 2.50732 us (at most 50) at ss_cold_rc_low
    row drain_error, met on the schematic: 6.08625 nA (at most 50) at ss_cold_rc_low
    row core_saturation_margin, met on the schematic: 61.5873 mV (at least 50) at ss_cold_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22 | %FS | ss_cold_rc_low code=63 | 0.20081 | 0.22 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 40.076 | mV | ss_cold_rc_low code=8 | 39.76 | 40.076 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.18155 | V | ss_cold_rc_low | 0.18155 | 0.18155 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.56611 | % | ss_cold_rc_low | 0.56611 | 0.56611 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 68.764 | deg | ss_cold_rc_low code=8 | 68.764 | 81.275 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold_rc_low | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.5073 | us | ss_cold_rc_low | 2.5073 | 2.5073 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 6.0862 | nA | ss_cold_rc_low | 6.0862 | 6.0862 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 61.587 | mV | ss_cold_rc_low | 61.587 | 61.587 | met on the schematic |

### ff_hot_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot_rc_high --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.25826 %FS (at most 1.5) at ff_hot_rc_high code=63; 2 values from 0.24411 to 0.25826
    row offset, measured on the schematic: 60.8926 mV (no limit) at ff_hot_rc_high code=8; 2 values from 60.187 to 60.893
    row fullscale, missed on the schematic: 0.33876 V (at least 0.225, at most 0.275) at ff_hot_rc_high
    row division, met on the schematic: 0.617815 % (at most 10) at ff_hot_rc_high
    row regulator_phase_margin, met on the schematic: 81.4837 deg (at least 45) at ff_hot_rc_high code=8; 2 values from 81.484 to 93.336
    row startup, met on the schematic: 0 us (at most 50) at ff_hot_rc_high
    row out_settle, met on the schematic: 3.51999 us (at most 50) at ff_hot_rc_high
    row drain_error, met on the schematic: 12.0144 nA (at most 50) at ff_hot_rc_high
    row core_saturation_margin, met on the schematic: 63.3924 mV (at least 50) at ff_hot_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.25826 | %FS | ff_hot_rc_high code=63 | 0.24411 | 0.25826 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 60.893 | mV | ff_hot_rc_high code=8 | 60.187 | 60.893 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.33876 | V | ff_hot_rc_high | 0.33876 | 0.33876 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.61782 | % | ff_hot_rc_high | 0.61782 | 0.61782 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 81.484 | deg | ff_hot_rc_high code=8 | 81.484 | 93.336 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot_rc_high | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.52 | us | ff_hot_rc_high | 3.52 | 3.52 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 12.014 | nA | ff_hot_rc_high | 12.014 | 12.014 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 63.392 | mV | ff_hot_rc_high | 63.392 | 63.392 | met on the schematic |

### ss_cold_rc_low_trim

`signoff sim crossings/rudiv.toml dac transfer --corner ss_cold_rc_low --at code=63 --at trim=31 --samples 0`

Exit status 0.

    row transfer_error, met on the schematic: 0.201605 %FS (at most 1.5) at ss_cold_rc_low code=63.0 trim=31.0
    row offset, measured on the schematic: 37.5716 mV (no limit) at ss_cold_rc_low code=63.0 trim=31.0

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.20161 | %FS | ss_cold_rc_low code=63.0 trim=31.0 | 0.20161 | 0.20161 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 37.572 | mV | ss_cold_rc_low code=63.0 trim=31.0 | 37.572 | 37.572 | measured on the schematic (stretch) |
