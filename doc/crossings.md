# Crossings

rudiv is signed off at three corners. The typical one is tt at 1.8 V and 27 C, and the two extremes pair slow transistors with high resistors and capacitors, 1.7 V and -20 C (ss_cold), and fast transistors with low ones, 1.9 V and 85 C (ff_hot). A crossing takes one condition of an extreme against the others, such as slow transistors when hot, or the resistors swapped. The swap matters more here than in most blocks because the LSB comes from VREG across res_high_po, so a resistor corner moves ID by about 15 % at every code, and with it v on the square-law pairs, the DAC compliance and the load on the regulator. Before the corners are closed, each block's shortest bench is run once at every crossing. A block that fails there is mended and the case kept as a row, or listed.

## Benches

| Block | Cells | Bench | Figures |
|---|---|---|---|
| Bias | `rudiv_bias` | startup | `settle_us`, `ib_final_ua` |
| Regulator | `rudiv_ldo` | loop, codes 8 and 63 | `phase_margin_deg`, `unity_mhz` |
| DAC | `rudiv_dac` | dac | `dnl_lsb`, `inl_lsb`, `lsb_ua`, `ika_ratio` |
| Square-law pairs and core | `rudiv_ivpair`, `rudiv_core` | transfer, codes 8 and 63 | `error_pct`, `offset_mv` |
| Core drain matching | `rudiv_core` | drain, codes 8 and 63 | `error_na`, `hold_vbp_low_*_mv`, `hold_vbp_high_*_mv` |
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

The record below was made by `make crossings JOBS=8` on commit ac3e67f, the Revision 3 cells, with the core and the square-law pairs extracted and the other blocks from their schematics, no mismatch. It took 5.8 minutes (14 minutes of CPU time).

No simulation failed, and no block stops working at a crossing. Every row that binds at every corner holds at every crossing: transfer error at most 0.28 %FS (tt with res and cap high), division at most 1.27 % (ss, 1.7 V, 85 C), regulator phase margin at least 67.5 deg (tt with res and cap low), the bias settled before the end of the ramp and OUT within 3.9 us of it, and the core's drain error at most 22.7 nA (ff, 1.7 V, 85 C) against the 50 nA of `drain_error`. Over the drain bench's sweeps HOLD stays between 5.4 mV below VBP (ss with res and cap low) and 150 mV above it (ff, 1.7 V, 85 C). The only row that misses is `fullscale`, which the specification holds at the typical corner alone, because full scale follows the LSB and the threshold voltages: it reads 0.182 V (ss, res low) to 0.339 V (ff, res high) over the crossings.

The DAC rows are drawn over mismatch samples only, so signoff's tables below have no DAC row. The dac bench's own lines in the logs give DNL at most 0.0025 LSB and INL at most 0.017 LSB for ID and for its copy over the crossings (ff, 1.7 V, 85 C), and in the trim case DNL 0.0010 and INL 0.0093 LSB.

The bandwidth at ss, 1.7 V and 85 C is 2.14 MHz, 7 % above the 2 MHz of the `bandwidth` row. It was 2.34 MHz on the Revision 2 cells, and the row of our own, `bandwidth_slow_hot`, holds this case at every run of CI. The note on the Revision 3 core's loops has where the 9 % went.

The tables below are `build/crossings/record.md` as the record writer wrote it.

Run on commit ac3e67f.

### ss_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel ac --corner ss_cold --at temp=85 --samples 0`

Exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.26324 | %FS | ss_cold code=63 temp=85.0 | 0.24787 | 0.26324 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 55.131 | mV | ss_cold code=8 temp=85.0 | 54.116 | 55.131 | measured on the schematic (stretch) |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA | at least 2 | 2.1369 | MHz | ss_cold temp=85.0 | 2.1369 | 2.1369 | met on the schematic |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.30653 | V | ss_cold temp=85.0 | 0.30653 | 0.30653 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.2719 | % | ss_cold temp=85.0 | 1.2719 | 1.2719 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 78.822 | deg | ss_cold code=8 temp=85.0 | 78.822 | 91.721 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold temp=85.0 | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 11.214 | nA | ss_cold temp=85.0 | 11.214 | 11.214 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.8214 | us | ss_cold temp=85.0 | 3.8214 | 3.8214 | met on the schematic |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA, slow transistors at 1.7 V and 85 C | at least 2 | 2.1369 | MHz | ss_cold temp=85.0 | 2.1369 | 2.1369 | met on the schematic |

### ff_1v9_m20

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot --at temp=-20 --samples 0`

Exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.23089 | %FS | ff_hot code=8 temp=-20.0 | 0.22967 | 0.23089 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 45.558 | mV | ff_hot code=8 temp=-20.0 | 45.289 | 45.558 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.20956 | V | ff_hot temp=-20.0 | 0.20956 | 0.20956 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.17468 | % | ff_hot temp=-20.0 | 0.17468 | 0.17468 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 71.949 | deg | ff_hot code=8 temp=-20.0 | 71.949 | 83.816 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot temp=-20.0 | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.519 | nA | ff_hot temp=-20.0 | 10.519 | 10.519 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.3763 | us | ff_hot temp=-20.0 | 2.3763 | 2.3763 | met on the schematic |

### ff_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot --at vdd=1.7 --samples 0`

Exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.21213 | %FS | ff_hot code=8 vdd=1.7 | 0.20364 | 0.21213 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 61.297 | mV | ff_hot code=8 vdd=1.7 | 60.143 | 61.297 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.27376 | V | ff_hot vdd=1.7 | 0.27376 | 0.27376 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.2206 | % | ff_hot vdd=1.7 | 1.2206 | 1.2206 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 69.663 | deg | ff_hot code=8 vdd=1.7 | 69.663 | 79.958 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot vdd=1.7 | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 22.716 | nA | ff_hot vdd=1.7 | 22.716 | 22.716 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.55 | us | ff_hot vdd=1.7 | 2.55 | 2.55 | met on the schematic |

### tt_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner tt_rc_high --samples 0`

Exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.27816 | %FS | tt_rc_high code=63 | 0.27174 | 0.27816 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 49.401 | mV | tt_rc_high code=8 | 48.947 | 49.401 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.27996 | V | tt_rc_high | 0.27996 | 0.27996 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.40697 | % | tt_rc_high | 0.40697 | 0.40697 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 81.517 | deg | tt_rc_high code=8 | 81.517 | 94.05 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_high | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.2 | nA | tt_rc_high | 10.2 | 10.2 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.5072 | us | tt_rc_high | 3.5072 | 3.5072 | met on the schematic |

### tt_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner tt_rc_low --samples 0`

Exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.21605 | %FS | tt_rc_low code=63 | 0.20673 | 0.21605 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 49.612 | mV | tt_rc_low code=8 | 48.984 | 49.612 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.22493 | V | tt_rc_low | 0.22493 | 0.22493 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.83632 | % | tt_rc_low | 0.83632 | 0.83632 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 67.497 | deg | tt_rc_low code=8 | 67.497 | 79.362 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_low | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.208 | nA | tt_rc_low | 10.208 | 10.208 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.5273 | us | tt_rc_low | 2.5273 | 2.5273 | met on the schematic |

### ss_cold_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ss_cold_rc_low --samples 0`

Exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22072 | %FS | ss_cold_rc_low code=63 | 0.21436 | 0.22072 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 40.056 | mV | ss_cold_rc_low code=8 | 39.761 | 40.056 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.18153 | V | ss_cold_rc_low | 0.18153 | 0.18153 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.53459 | % | ss_cold_rc_low | 0.53459 | 0.53459 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 69.008 | deg | ss_cold_rc_low code=8 | 69.008 | 81.313 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold_rc_low | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 12.985 | nA | ss_cold_rc_low | 12.985 | 12.985 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.5417 | us | ss_cold_rc_low | 2.5417 | 2.5417 | met on the schematic |

### ff_hot_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel --corner ff_hot_rc_high --samples 0`

Exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.27506 | %FS | ff_hot_rc_high code=8 | 0.26032 | 0.27506 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 61.127 | mV | ff_hot_rc_high code=8 | 60.22 | 61.127 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.33877 | V | ff_hot_rc_high | 0.33877 | 0.33877 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.65487 | % | ff_hot_rc_high | 0.65487 | 0.65487 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 81.728 | deg | ff_hot_rc_high code=8 | 81.728 | 93.338 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot_rc_high | 0 | 0 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 21.719 | nA | ff_hot_rc_high | 21.719 | 21.719 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.5027 | us | ff_hot_rc_high | 3.5027 | 3.5027 | met on the schematic |

### ss_cold_rc_low_trim

`signoff sim crossings/rudiv.toml dac transfer --corner ss_cold_rc_low --at code=63 --at trim=31 --samples 0`

Exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.20235 | %FS | ss_cold_rc_low code=63.0 trim=31.0 | 0.20235 | 0.20235 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 37.573 | mV | ss_cold_rc_low code=63.0 trim=31.0 | 37.573 | 37.573 | measured on the schematic (stretch) |
