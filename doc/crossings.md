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
| Keep-alive filter | `rudiv_keepalive` | codestep, its eight steps | `excursion_mv` |

## Cases

| Run | Process | VDD | Temperature | Res and cap | Benches | signoff sim arguments |
|---|---|---|---|---|---|---|
| ss_1v7_85 | ss | 1.7 V | 85 C | high | the seven, and ac | `--corner ss_cold --at temp=85` |
| ff_1v9_m20 | ff | 1.9 V | -20 C | low | the seven | `--corner ff_hot --at temp=-20` |
| ff_1v7_85 | ff | 1.7 V | 85 C | low | the seven | `--corner ff_hot --at vdd=1.7` |
| tt_rc_high | tt | 1.8 V | 27 C | high | the seven | `--corner tt_rc_high` |
| tt_rc_low | tt | 1.8 V | 27 C | low | the seven | `--corner tt_rc_low` |
| ss_cold_rc_low | ss | 1.7 V | -20 C | low | the seven | `--corner ss_cold_rc_low` |
| ff_hot_rc_high | ff | 1.9 V | 85 C | high | the seven | `--corner ff_hot_rc_high` |
| ss_cold_rc_low_trim | ss | 1.7 V | -20 C | low | dac, and transfer at codes 8 and 63, trim = +31 | `--corner ss_cold_rc_low --at trim=31` |

The ac bench runs at ss, 1.7 V and 85 C because the output resistance, and with it the load of the equaliser loop on OUT, is largest there. The trim case puts XP at its highest. With res low at ss the LSB is about 15 % high, and the full positive trim adds about 8 uA into XP, so the DAC's compliance and the upper device of the XP pair are at their limits together.

## Running

`make crossings` runs every case with `signoff sim` with no mismatch and two jobs (`make crossings JOBS=N` for more), on the netlists that the sign-off configuration names (the core, the pairs and the DAC extracted, the other blocks from their schematics). Temperature and supply are set by `--at` on a CI corner. The swapped corners are in `crossings/rudiv.toml`, which includes the sign-off configuration and adds them. It is kept outside `signoff/` because CI runs every configuration there. Each case writes `build/crossings/RUN.log`, its arguments, its exit status and a copy of signoff's own table of the run (`spec/table.md`), and `tcl/record.tcl` quotes them, with the row lines of each log, table by table, in `build/crossings/record.md`, headed by the commit that was run.

Every case is run even after a failure. Which rows are met, missed or not measured is signoff's to say, in its table. The target fails only when a case left no table or no exit status, or signoff sim stopped with an exit status above 1; a missed row (exit status 1) is shown in the table and does not fail it. The rows are those of the specification, so a row bound at tt alone is still judged. For example, `fullscale` is held only at tt because full scale moves with the threshold voltages, and it shows as missed at most crossings.

## Record

The record below was made by `make crossings JOBS=8` on commit 51a0e09, with the core, the square-law pairs and the DAC extracted and the other blocks, the keep-alive filter among them, from their schematics, no mismatch. It took 8.2 minutes.

No simulation failed, and no block stops working at a crossing. Every row that binds at every corner and was met at the CI corners holds at every crossing: transfer error at most 0.23 %FS (tt with res and cap high), division at most 1.20 % (ss, 1.7 V, 85 C), regulator phase margin at least 72.5 deg (tt with res and cap low), the bias settled before the end of the ramp and OUT within 3.6 us of it, and the core's drain error at most 10.5 nA (ff, 1.9 V, 85 C with res and cap high) against the 50 nA of `drain_error`. Over the drain bench's sweeps HOLD stays between 2.5 mV below VBP (ss with res and cap low) and 19.6 mV above it (ff, 1.7 V, 85 C), and every saturated core device keeps at least 58.0 mV of Vds - Vdsat (ff with res and cap high), against the 50 mV of design rule 3. `fullscale`, which the specification holds at the typical corner alone, misses at most crossings, because full scale follows the LSB and the threshold voltages: it reads 0.185 V (ss, res low) to 0.334 V (ff, res high) over the crossings, and 0.213 V (ff, 1.9 V, -20 C) to 0.302 V (ss, 1.7 V, 85 C) with the CI corners' resistors and capacitors.

`code_step_excursion`, which is out of reach at the CI corners, reads 5.6 to 16.6 mV over the crossings. The worst is ff with res and cap high (16.6 mV, 63 to 8 in the dark), then tt with res and cap high (13.4 mV), because the keep-alive filter's MIM capacitor follows the cap corner while the gate difference's poles follow the transistors.

The DAC rows are drawn over mismatch samples only, so signoff's tables below have no DAC row. The dac bench's own lines in the logs give DNL at most 0.0084 LSB and INL at most 0.016 LSB for ID and for its copy over the crossings (ff, 1.9 V, 85 C with res and cap high), and in the trim case DNL 0.0026 and INL 0.0088 LSB.

The bandwidth at ss, 1.7 V and 85 C is 2.40 MHz, 20 % above the 2 MHz of the `bandwidth` row, and the row of our own, `bandwidth_slow_hot`, holds this case at every run of CI. It was 2.08 MHz with the keep-alive at ID/4 (commit f35a50e). The higher Kn that the larger keep-alive needs lowers the output resistance, which is where the bandwidth came from.

Run on commit 51a0e09.

### ss_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep ac --corner ss_cold --at temp=85 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.220692 %FS (at most 1.5) at ss_cold code=63 temp=85.0; 2 values from 0.19559 to 0.22069
    row offset, measured on the schematic: 92.1112 mV (no limit) at ss_cold code=8 temp=85.0; 2 values from 90.773 to 92.111
    row bandwidth, met on the schematic: 2.40222 MHz (at least 2) at ss_cold temp=85.0
    row fullscale, missed on the schematic: 0.301534 V (at least 0.225, at most 0.275) at ss_cold temp=85.0
    row division, met on the schematic: 1.19791 % (at most 10) at ss_cold temp=85.0
    row regulator_phase_margin, met on the schematic: 83.6841 deg (at least 45) at ss_cold code=8 temp=85.0; 2 values from 83.684 to 92.947
    row startup, met on the schematic: 0 us (at most 50) at ss_cold temp=85.0
    row out_settle, met on the schematic: 2.72738 us (at most 50) at ss_cold temp=85.0
    row drain_error, met on the schematic: 5.36078 nA (at most 50) at ss_cold temp=85.0
    row core_saturation_margin, met on the schematic: 60.0081 mV (at least 50) at ss_cold temp=85.0
    row bandwidth_slow_hot, met on the schematic: 2.40222 MHz (at least 2) at ss_cold temp=85.0
    row code_step_excursion, missed on the schematic: 11.8774 mV (at most 2.5) at ss_cold step=2 temp=85.0; 8 values from 0.072697 to 11.877, 4 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22069 | %FS | ss_cold code=63 temp=85.0 | 0.19559 | 0.22069 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 92.111 | mV | ss_cold code=8 temp=85.0 | 90.773 | 92.111 | measured on the schematic (stretch) |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA | at least 2 | 2.4022 | MHz | ss_cold temp=85.0 | 2.4022 | 2.4022 | met on the schematic |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.30153 | V | ss_cold temp=85.0 | 0.30153 | 0.30153 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.1979 | % | ss_cold temp=85.0 | 1.1979 | 1.1979 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 83.684 | deg | ss_cold code=8 temp=85.0 | 83.684 | 92.947 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold temp=85.0 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.7274 | us | ss_cold temp=85.0 | 2.7274 | 2.7274 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 5.3608 | nA | ss_cold temp=85.0 | 5.3608 | 5.3608 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 60.008 | mV | ss_cold temp=85.0 | 60.008 | 60.008 | met on the schematic |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA, slow transistors at 1.7 V and 85 C | at least 2 | 2.4022 | MHz | ss_cold temp=85.0 | 2.4022 | 2.4022 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 11.877 | mV | ss_cold step=2 temp=85.0 | 0.072697 | 11.877 | missed on the schematic |

### ff_1v9_m20

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep --corner ff_hot --at temp=-20 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.192951 %FS (at most 1.5) at ff_hot code=63 temp=-20.0; 2 values from 0.18199 to 0.19295
    row offset, measured on the schematic: 76.1063 mV (no limit) at ff_hot code=8 temp=-20.0; 2 values from 75.895 to 76.106
    row fullscale, missed on the schematic: 0.212939 V (at least 0.225, at most 0.275) at ff_hot temp=-20.0
    row division, met on the schematic: 0.112298 % (at most 10) at ff_hot temp=-20.0
    row regulator_phase_margin, met on the schematic: 76.7138 deg (at least 45) at ff_hot code=8 temp=-20.0; 2 values from 76.714 to 85.408
    row startup, met on the schematic: 0 us (at most 50) at ff_hot temp=-20.0
    row out_settle, met on the schematic: 1.85793 us (at most 50) at ff_hot temp=-20.0
    row drain_error, met on the schematic: 4.26824 nA (at most 50) at ff_hot temp=-20.0
    row core_saturation_margin, met on the schematic: 62.6594 mV (at least 50) at ff_hot temp=-20.0
    row code_step_excursion, missed on the schematic: 5.57806 mV (at most 2.5) at ff_hot step=1 temp=-20.0; 8 values from 0.074557 to 5.5781, 2 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.19295 | %FS | ff_hot code=63 temp=-20.0 | 0.18199 | 0.19295 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 76.106 | mV | ff_hot code=8 temp=-20.0 | 75.895 | 76.106 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.21294 | V | ff_hot temp=-20.0 | 0.21294 | 0.21294 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.1123 | % | ff_hot temp=-20.0 | 0.1123 | 0.1123 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 76.714 | deg | ff_hot code=8 temp=-20.0 | 76.714 | 85.408 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot temp=-20.0 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 1.8579 | us | ff_hot temp=-20.0 | 1.8579 | 1.8579 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 4.2682 | nA | ff_hot temp=-20.0 | 4.2682 | 4.2682 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 62.659 | mV | ff_hot temp=-20.0 | 62.659 | 62.659 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 5.5781 | mV | ff_hot step=1 temp=-20.0 | 0.074557 | 5.5781 | missed on the schematic |

### ff_1v7_85

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep --corner ff_hot --at vdd=1.7 --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.173342 %FS (at most 1.5) at ff_hot code=63 vdd=1.7; 2 values from 0.15571 to 0.17334
    row offset, measured on the schematic: 102.119 mV (no limit) at ff_hot code=8 vdd=1.7; 2 values from 100.77 to 102.12
    row fullscale, missed on the schematic: 0.279649 V (at least 0.225, at most 0.275) at ff_hot vdd=1.7
    row division, met on the schematic: 1.0699 % (at most 10) at ff_hot vdd=1.7
    row regulator_phase_margin, met on the schematic: 73.8775 deg (at least 45) at ff_hot code=8 vdd=1.7; 2 values from 73.877 to 81.608
    row startup, met on the schematic: 0 us (at most 50) at ff_hot vdd=1.7
    row out_settle, met on the schematic: 2.55 us (at most 50) at ff_hot vdd=1.7
    row drain_error, met on the schematic: 10.4445 nA (at most 50) at ff_hot vdd=1.7
    row core_saturation_margin, met on the schematic: 62.5367 mV (at least 50) at ff_hot vdd=1.7
    row code_step_excursion, missed on the schematic: 10.0648 mV (at most 2.5) at ff_hot step=2 vdd=1.7; 8 values from 0.16508 to 10.065, 3 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.17334 | %FS | ff_hot code=63 vdd=1.7 | 0.15571 | 0.17334 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 102.12 | mV | ff_hot code=8 vdd=1.7 | 100.77 | 102.12 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.27965 | V | ff_hot vdd=1.7 | 0.27965 | 0.27965 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.0699 | % | ff_hot vdd=1.7 | 1.0699 | 1.0699 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 73.877 | deg | ff_hot code=8 vdd=1.7 | 73.877 | 81.608 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot vdd=1.7 | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 2.55 | us | ff_hot vdd=1.7 | 2.55 | 2.55 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.444 | nA | ff_hot vdd=1.7 | 10.444 | 10.444 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 62.537 | mV | ff_hot vdd=1.7 | 62.537 | 62.537 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 10.065 | mV | ff_hot step=2 vdd=1.7 | 0.16508 | 10.065 | missed on the schematic |

### tt_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep --corner tt_rc_high --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.232872 %FS (at most 1.5) at tt_rc_high code=63; 2 values from 0.21582 to 0.23287
    row offset, measured on the schematic: 82.6465 mV (no limit) at tt_rc_high code=8; 2 values from 82.187 to 82.647
    row fullscale, met on the schematic: 0.274796 V (at least 0.225, at most 0.275) at tt_rc_high
    row division, met on the schematic: 0.341628 % (at most 10) at tt_rc_high
    row regulator_phase_margin, met on the schematic: 86.198 deg (at least 45) at tt_rc_high code=8; 2 values from 86.198 to 95.16
    row startup, met on the schematic: 0 us (at most 50) at tt_rc_high
    row out_settle, met on the schematic: 3.04016 us (at most 50) at tt_rc_high
    row drain_error, met on the schematic: 4.4645 nA (at most 50) at tt_rc_high
    row core_saturation_margin, met on the schematic: 65.0076 mV (at least 50) at tt_rc_high
    row code_step_excursion, missed on the schematic: 13.4384 mV (at most 2.5) at tt_rc_high step=2; 8 values from 0.083951 to 13.438, 4 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.23287 | %FS | tt_rc_high code=63 | 0.21582 | 0.23287 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 82.647 | mV | tt_rc_high code=8 | 82.187 | 82.647 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.2748 | V | tt_rc_high | 0.2748 | 0.2748 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.34163 | % | tt_rc_high | 0.34163 | 0.34163 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 86.198 | deg | tt_rc_high code=8 | 86.198 | 95.16 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_high | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.0402 | us | tt_rc_high | 3.0402 | 3.0402 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 4.4645 | nA | tt_rc_high | 4.4645 | 4.4645 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 65.008 | mV | tt_rc_high | 65.008 | 65.008 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 13.438 | mV | tt_rc_high step=2 | 0.083951 | 13.438 | missed on the schematic |

### tt_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep --corner tt_rc_low --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.181931 %FS (at most 1.5) at tt_rc_low code=63; 2 values from 0.16453 to 0.18193
    row offset, measured on the schematic: 82.8228 mV (no limit) at tt_rc_low code=8; 2 values from 82.031 to 82.823
    row fullscale, met on the schematic: 0.229014 V (at least 0.225, at most 0.275) at tt_rc_low
    row division, met on the schematic: 0.769832 % (at most 10) at tt_rc_low
    row regulator_phase_margin, met on the schematic: 72.5056 deg (at least 45) at tt_rc_low code=8; 2 values from 72.506 to 81.117
    row startup, met on the schematic: 0 us (at most 50) at tt_rc_low
    row out_settle, met on the schematic: 1.77634 us (at most 50) at tt_rc_low
    row drain_error, met on the schematic: 4.45624 nA (at most 50) at tt_rc_low
    row core_saturation_margin, met on the schematic: 64.8874 mV (at least 50) at tt_rc_low
    row code_step_excursion, missed on the schematic: 7.41571 mV (at most 2.5) at tt_rc_low step=2; 8 values from 0.057245 to 7.4157, 2 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.18193 | %FS | tt_rc_low code=63 | 0.16453 | 0.18193 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 82.823 | mV | tt_rc_low code=8 | 82.031 | 82.823 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.22901 | V | tt_rc_low | 0.22901 | 0.22901 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.76983 | % | tt_rc_low | 0.76983 | 0.76983 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 72.506 | deg | tt_rc_low code=8 | 72.506 | 81.117 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt_rc_low | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 1.7763 | us | tt_rc_low | 1.7763 | 1.7763 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 4.4562 | nA | tt_rc_low | 4.4562 | 4.4562 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 64.887 | mV | tt_rc_low | 64.887 | 64.887 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 7.4157 | mV | tt_rc_low step=2 | 0.057245 | 7.4157 | missed on the schematic |

### ss_cold_rc_low

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep --corner ss_cold_rc_low --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.18474 %FS (at most 1.5) at ss_cold_rc_low code=63; 2 values from 0.16654 to 0.18474
    row offset, measured on the schematic: 66.9088 mV (no limit) at ss_cold_rc_low code=8; 2 values from 66.433 to 66.909
    row fullscale, missed on the schematic: 0.184602 V (at least 0.225, at most 0.275) at ss_cold_rc_low
    row division, met on the schematic: 0.552416 % (at most 10) at ss_cold_rc_low
    row regulator_phase_margin, met on the schematic: 74.2 deg (at least 45) at ss_cold_rc_low code=8; 2 values from 74.2 to 83.03
    row startup, met on the schematic: 0 us (at most 50) at ss_cold_rc_low
    row out_settle, met on the schematic: 3.14392 us (at most 50) at ss_cold_rc_low
    row drain_error, met on the schematic: 8.01649 nA (at most 50) at ss_cold_rc_low
    row core_saturation_margin, met on the schematic: 61.5878 mV (at least 50) at ss_cold_rc_low
    row code_step_excursion, missed on the schematic: 5.84951 mV (at most 2.5) at ss_cold_rc_low step=2; 8 values from 0.0022684 to 5.8495, 2 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.18474 | %FS | ss_cold_rc_low code=63 | 0.16654 | 0.18474 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 66.909 | mV | ss_cold_rc_low code=8 | 66.433 | 66.909 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.1846 | V | ss_cold_rc_low | 0.1846 | 0.1846 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.55242 | % | ss_cold_rc_low | 0.55242 | 0.55242 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 74.2 | deg | ss_cold_rc_low code=8 | 74.2 | 83.03 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ss_cold_rc_low | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.1439 | us | ss_cold_rc_low | 3.1439 | 3.1439 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 8.0165 | nA | ss_cold_rc_low | 8.0165 | 8.0165 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 61.588 | mV | ss_cold_rc_low | 61.588 | 61.588 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 5.8495 | mV | ss_cold_rc_low step=2 | 0.0022684 | 5.8495 | missed on the schematic |

### ff_hot_rc_high

`signoff sim crossings/rudiv.toml startup loop dac transfer drain channel codestep --corner ff_hot_rc_high --samples 0`

Exit status 1.

    row transfer_error, met on the schematic: 0.220079 %FS (at most 1.5) at ff_hot_rc_high code=63; 2 values from 0.20414 to 0.22008
    row offset, measured on the schematic: 101.95 mV (no limit) at ff_hot_rc_high code=8; 2 values from 101.12 to 101.95
    row fullscale, missed on the schematic: 0.333859 V (at least 0.225, at most 0.275) at ff_hot_rc_high
    row division, met on the schematic: 0.498716 % (at most 10) at ff_hot_rc_high
    row regulator_phase_margin, met on the schematic: 85.9024 deg (at least 45) at ff_hot_rc_high code=8; 2 values from 85.902 to 94.469
    row startup, met on the schematic: 0 us (at most 50) at ff_hot_rc_high
    row out_settle, met on the schematic: 3.60608 us (at most 50) at ff_hot_rc_high
    row drain_error, met on the schematic: 10.5058 nA (at most 50) at ff_hot_rc_high
    row core_saturation_margin, met on the schematic: 57.9591 mV (at least 50) at ff_hot_rc_high
    row code_step_excursion, missed on the schematic: 16.632 mV (at most 2.5) at ff_hot_rc_high step=2; 8 values from 0.20219 to 16.632, 4 outside

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.22008 | %FS | ff_hot_rc_high code=63 | 0.20414 | 0.22008 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 101.95 | mV | ff_hot_rc_high code=8 | 101.12 | 101.95 | measured on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.33386 | V | ff_hot_rc_high | 0.33386 | 0.33386 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 0.49872 | % | ff_hot_rc_high | 0.49872 | 0.49872 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 85.902 | deg | ff_hot_rc_high code=8 | 85.902 | 94.469 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | ff_hot_rc_high | 0 | 0 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.6061 | us | ff_hot_rc_high | 3.6061 | 3.6061 | met on the schematic |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 10.506 | nA | ff_hot_rc_high | 10.506 | 10.506 | met on the schematic |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 57.959 | mV | ff_hot_rc_high | 57.959 | 57.959 | met on the schematic |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 16.632 | mV | ff_hot_rc_high step=2 | 0.20219 | 16.632 | missed on the schematic |

### ss_cold_rc_low_trim

`signoff sim crossings/rudiv.toml dac transfer --corner ss_cold_rc_low --at trim=31 --samples 0`

Exit status 0.

    row transfer_error, met on the schematic: 0.169139 %FS (at most 1.5) at ss_cold_rc_low code=63 trim=31.0; 2 values from 0.10845 to 0.16914
    row offset, measured on the schematic: 45.1708 mV (no limit) at ss_cold_rc_low code=8 trim=31.0; 2 values from 45.171 to 62.742

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.16914 | %FS | ss_cold_rc_low code=63 trim=31.0 | 0.10845 | 0.16914 | met on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 45.171 | mV | ss_cold_rc_low code=8 trim=31.0 | 45.171 | 62.742 | measured on the schematic (stretch) |
