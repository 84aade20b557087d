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

The record below was made by `make crossings JOBS=8` on commit 8f48a82, the cells with the keep-alive at ID/2, with the core and the square-law pairs extracted and the other blocks from their schematics, no mismatch. It took 6.3 minutes (16 minutes of CPU time).

No simulation failed, and no block stops working at a crossing. Every row that binds at every corner holds at every crossing: transfer error at most 0.23 %FS (tt with res and cap high), division at most 1.25 % (ss, 1.7 V, 85 C), regulator phase margin at least 72.5 deg (tt with res and cap low), the bias settled before the end of the ramp and OUT within 3.7 us of it, and the core's drain error at most 10.5 nA (ff, 1.9 V, 85 C with res and cap high) against the 50 nA of `drain_error`. Over the drain bench's sweeps HOLD stays between 2.5 mV below VBP (ss with res and cap low) and 19.6 mV above it (ff, 1.7 V, 85 C), and every saturated core device keeps at least 58.0 mV of Vds - Vdsat (ff with res and cap high), against the 50 mV of design rule 3. The only row that misses is `fullscale`, which the specification holds at the typical corner alone, because full scale follows the LSB and the threshold voltages: it reads 0.185 V (ss, res low) to 0.334 V (ff, res high) over the crossings.

The DAC rows are drawn over mismatch samples only, so signoff's tables below have no DAC row. The dac bench's own lines in the logs give DNL at most 0.0022 LSB and INL at most 0.013 LSB for ID and for its copy over the crossings (ff, 1.7 V, 85 C), and in the trim case DNL 0.0010 and INL 0.0084 LSB.

The bandwidth at ss, 1.7 V and 85 C is 2.43 MHz, 21 % above the 2 MHz of the `bandwidth` row, and the row of our own, `bandwidth_slow_hot`, holds this case at every run of CI. It was 2.08 MHz with the keep-alive at ID/4 (commit f35a50e). The higher Kn that the larger keep-alive needs lowers the output resistance, which is where the bandwidth came from.

Run on commit 8f48a82.

### ss_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel ac --corner ss_cold --at temp=85 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.220719 %FS (at most 1.5) at ss_cold code=63 temp=85.0; 2 values from 0.1956 to 0.22072
    row offset, measured on the schematic: 92.1164 mV (no limit) at ss_cold code=8 temp=85.0; 2 values from 90.806 to 92.116
    row bandwidth, met on the schematic: 2.42882 MHz (at least 2) at ss_cold temp=85.0
    row fullscale, missed on the schematic: 0.301682 V (at least 0.225, at most 0.275) at ss_cold temp=85.0
    row division, met on the schematic: 1.24705 % (at most 10) at ss_cold temp=85.0
    row regulator_phase_margin, met on the schematic: 83.6673 deg (at least 45) at ss_cold code=8 temp=85.0; 2 values from 83.667 to 93.006
    row startup, met on the schematic: 0 us (at most 50) at ss_cold temp=85.0
    row out_settle, met on the schematic: 3.74778 us (at most 50) at ss_cold temp=85.0
    row drain_error, met on the schematic: 5.36054 nA (at most 50) at ss_cold temp=85.0
    row core_saturation_margin, met on the schematic: 60.0076 mV (at least 50) at ss_cold temp=85.0
    row bandwidth_slow_hot, met on the schematic: 2.42882 MHz (at least 2) at ss_cold temp=85.0

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22072 | %FS | ss_cold code=63 temp=85.0 | 0.1956 | 0.22072 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 92.116 | mV | ss_cold code=8 temp=85.0 | 90.806 | 92.116 | measured on the schematic (stretch) |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA | at least 2 | 2.4288 | MHz | ss_cold temp=85.0 | 2.4288 | 2.4288 | met on the schematic |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.30168 | V | ss_cold temp=85.0 | 0.30168 | 0.30168 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.247 | % | ss_cold temp=85.0 | 1.247 | 1.247 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 83.667 | deg | ss_cold code=8 temp=85.0 | 83.667 | 93.006 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold temp=85.0 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.7478 | us | ss_cold temp=85.0 | 3.7478 | 3.7478 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 5.3605 | nA | ss_cold temp=85.0 | 5.3605 | 5.3605 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 60.008 | mV | ss_cold temp=85.0 | 60.008 | 60.008 | met on the schematic |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA, slow transistors at 1.7 V and 85 C | at least 2 | 2.4288 | MHz | ss_cold temp=85.0 | 2.4288 | 2.4288 | met on the schematic |

### ff_1v9_m20

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot --at temp=-20 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.192951 %FS (at most 1.5) at ff_hot code=63 temp=-20.0; 2 values from 0.18199 to 0.19295
    row offset, measured on the schematic: 76.1114 mV (no limit) at ff_hot code=8 temp=-20.0; 2 values from 75.914 to 76.111
    row fullscale, missed on the schematic: 0.21303 V (at least 0.225, at most 0.275) at ff_hot temp=-20.0
    row division, met on the schematic: 0.144889 % (at most 10) at ff_hot temp=-20.0
    row regulator_phase_margin, met on the schematic: 76.6954 deg (at least 45) at ff_hot code=8 temp=-20.0; 2 values from 76.695 to 85.463
    row startup, met on the schematic: 0 us (at most 50) at ff_hot temp=-20.0
    row out_settle, met on the schematic: 2.12191 us (at most 50) at ff_hot temp=-20.0
    row drain_error, met on the schematic: 4.26794 nA (at most 50) at ff_hot temp=-20.0
    row core_saturation_margin, met on the schematic: 62.6599 mV (at least 50) at ff_hot temp=-20.0

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.19295 | %FS | ff_hot code=63 temp=-20.0 | 0.18199 | 0.19295 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 76.111 | mV | ff_hot code=8 temp=-20.0 | 75.914 | 76.111 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.21303 | V | ff_hot temp=-20.0 | 0.21303 | 0.21303 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.14489 | % | ff_hot temp=-20.0 | 0.14489 | 0.14489 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 76.695 | deg | ff_hot code=8 temp=-20.0 | 76.695 | 85.463 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot temp=-20.0 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.1219 | us | ff_hot temp=-20.0 | 2.1219 | 2.1219 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 4.2679 | nA | ff_hot temp=-20.0 | 4.2679 | 4.2679 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 62.66 | mV | ff_hot temp=-20.0 | 62.66 | 62.66 | met on the schematic |

### ff_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot --at vdd=1.7 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.173388 %FS (at most 1.5) at ff_hot code=63 vdd=1.7; 2 values from 0.15574 to 0.17339
    row offset, measured on the schematic: 102.124 mV (no limit) at ff_hot code=8 vdd=1.7; 2 values from 100.8 to 102.12
    row fullscale, missed on the schematic: 0.279798 V (at least 0.225, at most 0.275) at ff_hot vdd=1.7
    row division, met on the schematic: 1.11471 % (at most 10) at ff_hot vdd=1.7
    row regulator_phase_margin, met on the schematic: 73.8649 deg (at least 45) at ff_hot code=8 vdd=1.7; 2 values from 73.865 to 81.652
    row startup, met on the schematic: 0 us (at most 50) at ff_hot vdd=1.7
    row out_settle, met on the schematic: 2.56462 us (at most 50) at ff_hot vdd=1.7
    row drain_error, met on the schematic: 10.4443 nA (at most 50) at ff_hot vdd=1.7
    row core_saturation_margin, met on the schematic: 62.5363 mV (at least 50) at ff_hot vdd=1.7

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.17339 | %FS | ff_hot code=63 vdd=1.7 | 0.15574 | 0.17339 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 102.12 | mV | ff_hot code=8 vdd=1.7 | 100.8 | 102.12 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.2798 | V | ff_hot vdd=1.7 | 0.2798 | 0.2798 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.1147 | % | ff_hot vdd=1.7 | 1.1147 | 1.1147 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 73.865 | deg | ff_hot code=8 vdd=1.7 | 73.865 | 81.652 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot vdd=1.7 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.5646 | us | ff_hot vdd=1.7 | 2.5646 | 2.5646 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.444 | nA | ff_hot vdd=1.7 | 10.444 | 10.444 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 62.536 | mV | ff_hot vdd=1.7 | 62.536 | 62.536 | met on the schematic |

### tt_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner tt_rc_high --samples 0`

Exit status 0.

    row transfer_error, met on the schematic: 0.232872 %FS (at most 1.5) at tt_rc_high code=63; 2 values from 0.2158 to 0.23287
    row offset, measured on the schematic: 82.6516 mV (no limit) at tt_rc_high code=8; 2 values from 82.208 to 82.652
    row fullscale, met on the schematic: 0.274929 V (at least 0.225, at most 0.275) at tt_rc_high
    row division, met on the schematic: 0.394984 % (at most 10) at tt_rc_high
    row regulator_phase_margin, met on the schematic: 86.1872 deg (at least 45) at tt_rc_high code=8; 2 values from 86.187 to 95.221
    row startup, met on the schematic: 0 us (at most 50) at tt_rc_high
    row out_settle, met on the schematic: 2.70046 us (at most 50) at tt_rc_high
    row drain_error, met on the schematic: 4.46424 nA (at most 50) at tt_rc_high
    row core_saturation_margin, met on the schematic: 65.0079 mV (at least 50) at tt_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.23287 | %FS | tt_rc_high code=63 | 0.2158 | 0.23287 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 82.652 | mV | tt_rc_high code=8 | 82.208 | 82.652 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.27493 | V | tt_rc_high | 0.27493 | 0.27493 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.39498 | % | tt_rc_high | 0.39498 | 0.39498 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 86.187 | deg | tt_rc_high code=8 | 86.187 | 95.221 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_high | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.7005 | us | tt_rc_high | 2.7005 | 2.7005 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 4.4642 | nA | tt_rc_high | 4.4642 | 4.4642 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 65.008 | mV | tt_rc_high | 65.008 | 65.008 | met on the schematic |

### tt_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner tt_rc_low --samples 0`

Exit status 0.

    row transfer_error, met on the schematic: 0.181943 %FS (at most 1.5) at tt_rc_low code=63; 2 values from 0.16453 to 0.18194
    row offset, measured on the schematic: 82.8279 mV (no limit) at tt_rc_low code=8; 2 values from 82.056 to 82.828
    row fullscale, met on the schematic: 0.229111 V (at least 0.225, at most 0.275) at tt_rc_low
    row division, met on the schematic: 0.797535 % (at most 10) at tt_rc_low
    row regulator_phase_margin, met on the schematic: 72.4809 deg (at least 45) at tt_rc_low code=8; 2 values from 72.481 to 81.149
    row startup, met on the schematic: 0 us (at most 50) at tt_rc_low
    row out_settle, met on the schematic: 2.5573 us (at most 50) at tt_rc_low
    row drain_error, met on the schematic: 4.45599 nA (at most 50) at tt_rc_low
    row core_saturation_margin, met on the schematic: 64.8875 mV (at least 50) at tt_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.18194 | %FS | tt_rc_low code=63 | 0.16453 | 0.18194 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 82.828 | mV | tt_rc_low code=8 | 82.056 | 82.828 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.22911 | V | tt_rc_low | 0.22911 | 0.22911 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.79753 | % | tt_rc_low | 0.79753 | 0.79753 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 72.481 | deg | tt_rc_low code=8 | 72.481 | 81.149 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_low | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.5573 | us | tt_rc_low | 2.5573 | 2.5573 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 4.456 | nA | tt_rc_low | 4.456 | 4.456 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 64.888 | mV | tt_rc_low | 64.888 | 64.888 | met on the schematic |

### ss_cold_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ss_cold_rc_low --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.184768 %FS (at most 1.5) at ss_cold_rc_low code=63; 2 values from 0.16653 to 0.18477
    row offset, measured on the schematic: 66.9164 mV (no limit) at ss_cold_rc_low code=8; 2 values from 66.494 to 66.916
    row fullscale, missed on the schematic: 0.184674 V (at least 0.225, at most 0.275) at ss_cold_rc_low
    row division, met on the schematic: 0.541199 % (at most 10) at ss_cold_rc_low
    row regulator_phase_margin, met on the schematic: 74.1752 deg (at least 45) at ss_cold_rc_low code=8; 2 values from 74.175 to 83.061
    row startup, met on the schematic: 0 us (at most 50) at ss_cold_rc_low
    row out_settle, met on the schematic: 2.67867 us (at most 50) at ss_cold_rc_low
    row drain_error, met on the schematic: 8.01697 nA (at most 50) at ss_cold_rc_low
    row core_saturation_margin, met on the schematic: 61.5878 mV (at least 50) at ss_cold_rc_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.18477 | %FS | ss_cold_rc_low code=63 | 0.16653 | 0.18477 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 66.916 | mV | ss_cold_rc_low code=8 | 66.494 | 66.916 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.18467 | V | ss_cold_rc_low | 0.18467 | 0.18467 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.5412 | % | ss_cold_rc_low | 0.5412 | 0.5412 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 74.175 | deg | ss_cold_rc_low code=8 | 74.175 | 83.061 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold_rc_low | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.6787 | us | ss_cold_rc_low | 2.6787 | 2.6787 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 8.017 | nA | ss_cold_rc_low | 8.017 | 8.017 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 61.588 | mV | ss_cold_rc_low | 61.588 | 61.588 | met on the schematic |

### ff_hot_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot_rc_high --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.220011 %FS (at most 1.5) at ff_hot_rc_high code=63; 2 values from 0.20415 to 0.22001
    row offset, measured on the schematic: 101.954 mV (no limit) at ff_hot_rc_high code=8; 2 values from 101.14 to 101.95
    row fullscale, missed on the schematic: 0.334051 V (at least 0.225, at most 0.275) at ff_hot_rc_high
    row division, met on the schematic: 0.577545 % (at most 10) at ff_hot_rc_high
    row regulator_phase_margin, met on the schematic: 85.9027 deg (at least 45) at ff_hot_rc_high code=8; 2 values from 85.903 to 94.564
    row startup, met on the schematic: 0 us (at most 50) at ff_hot_rc_high
    row out_settle, met on the schematic: 3.52839 us (at most 50) at ff_hot_rc_high
    row drain_error, met on the schematic: 10.5056 nA (at most 50) at ff_hot_rc_high
    row core_saturation_margin, met on the schematic: 57.9584 mV (at least 50) at ff_hot_rc_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22001 | %FS | ff_hot_rc_high code=63 | 0.20415 | 0.22001 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 101.95 | mV | ff_hot_rc_high code=8 | 101.14 | 101.95 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.33405 | V | ff_hot_rc_high | 0.33405 | 0.33405 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.57754 | % | ff_hot_rc_high | 0.57754 | 0.57754 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 85.903 | deg | ff_hot_rc_high code=8 | 85.903 | 94.564 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot_rc_high | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.5284 | us | ff_hot_rc_high | 3.5284 | 3.5284 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.506 | nA | ff_hot_rc_high | 10.506 | 10.506 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 57.958 | mV | ff_hot_rc_high | 57.958 | 57.958 | met on the schematic |

### ss_cold_rc_low_trim

`signoff sim crossings/rudiv.toml dac transfer --corner ss_cold_rc_low --at code=63 --at trim=31 --samples 0`

Exit status 0.

    row transfer_error, met on the schematic: 0.169162 %FS (at most 1.5) at ss_cold_rc_low code=63.0 trim=31.0
    row offset, measured on the schematic: 62.8001 mV (no limit) at ss_cold_rc_low code=63.0 trim=31.0

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.16916 | %FS | ss_cold_rc_low code=63.0 trim=31.0 | 0.16916 | 0.16916 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 62.8 | mV | ss_cold_rc_low code=63.0 trim=31.0 | 62.8 | 62.8 | measured on the schematic (stretch) |
