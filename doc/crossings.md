# Crossings

rudiv is signed off at three corners. The typical one is tt at 1.8 V and 27 C, and the two extremes pair slow transistors with high resistors and capacitors, 1.7 V and -20 C (ss_cold), and fast transistors with low ones, 1.9 V and 85 C (ff_hot). A crossing takes one condition of an extreme against the others, such as slow transistors when hot, or the resistors swapped. The swap matters more here than in most blocks because the LSB comes from VREG across res_high_po, so a resistor corner moves ID by about 15 % at every code, and with it v on the square-law pairs, the DAC compliance and the load on the regulator. Before the corners are closed, each block's shortest bench is run once at every crossing. A block that fails there is mended and the case kept as a row, or listed.

## Benches

| Block | Cells | Bench | Figures |
|---|---|---|---|
| Bias | `rudiv_bias` | startup | `settle_us`, `ib_final_ua` |
| Regulator | `rudiv_ldo` | loop, codes 8 and 63 | `phase_margin_deg`, `unity_mhz` |
| DAC | `rudiv_dac` | dac | `dnl_lsb`, `inl_lsb`, `lsb_ua`, `ika_ratio` |
| Square-law pairs and core | `rudiv_ivpair`, `rudiv_core` | transfer, codes 8 and 63 | `error_pct`, `offset_mv` |
| Whole channel | `rudiv` | channel | `fullscale_v`, `division_pct` |

## Cases

| Run | Process | VDD | Temperature | Res and cap | Benches | signoff sim arguments |
|---|---|---|---|---|---|---|
| ss_1v7_85 | ss | 1.7 V | 85 C | high | the five, and ac | `--corner ss_cold --at temp=85` |
| ff_1v9_m20 | ff | 1.9 V | -20 C | low | the five | `--corner ff_hot --at temp=-20` |
| ff_1v7_85 | ff | 1.7 V | 85 C | low | the five | `--corner ff_hot --at vdd=1.7` |
| tt_rc_high | tt | 1.8 V | 27 C | high | the five | `--corner tt_rc_high` |
| tt_rc_low | tt | 1.8 V | 27 C | low | the five | `--corner tt_rc_low` |
| ss_cold_rc_low | ss | 1.7 V | -20 C | low | the five | `--corner ss_cold_rc_low` |
| ff_hot_rc_high | ff | 1.9 V | 85 C | high | the five | `--corner ff_hot_rc_high` |
| ss_cold_rc_low_trim | ss | 1.7 V | -20 C | low | dac and transfer at code 63, trim = +31 | `--corner ss_cold_rc_low --at code=63 --at trim=31` |

The ac bench runs at ss, 1.7 V and 85 C because the output resistance, and with it the load of the equaliser loop on OUT, is largest there. The trim case puts XP at its highest. With res low at ss the LSB is about 15 % high, and the full positive trim adds about 8 uA into XP, so the DAC's compliance and the upper device of the XP pair are at their limits together.

## Running

`make crossings` runs every case with `signoff sim` on the schematics, with no mismatch and two jobs (`make crossings JOBS=N` for more). Temperature and supply are set by `--at` on a CI corner. The swapped corners are in `crossings/rudiv.toml`, which includes the sign-off configuration and adds them. It is kept outside `signoff/` because CI runs every configuration there. Each case writes `build/crossings/RUN.log`, and `crossings/record.tcl` turns the logs into the tables of the record in `build/crossings/record.md`, headed by the commit that was run.

Every case is run even after a failure. The target fails only when a simulation fails or a figure is missing, and a missed row is only reported. The rows are those of the specification, so a row bound at tt alone is still judged. For example, `fullscale` is held only at tt because full scale moves with the threshold voltages, and it shows as missed at most crossings. The whole run takes about 11 minutes with two jobs (18 minutes of CPU time).

## Record

The record below was made by `make crossings` on the cells of Revision 2 as first wired, and will be made again on the final cells.

Run on commit 1c0eb25.

| Point | Bench | Figures |
|---|---|---|
| ss_cold code=8 temp=85.0 | transfer | vreg_v=1.5016, idd_ua=341.24, error_pct=0.14104, offset_mv=58.584 |
| ss_cold code=63 temp=85.0 | transfer | vreg_v=1.5016, idd_ua=342.4, error_pct=0.25658, offset_mv=54.188 |
| ss_cold temp=85.0 | ac | vreg_v=1.5013, idd_ua=395.6, gain_low=77.782, gain_peak=77.782, bw=2.4267e+06, bw_mhz=2.4267, peaking_db=0, transresistance_kohm=7.7463 |
| ss_cold temp=85.0 | channel | out8=0.1833, out16=0.18096, out32=0.17968, out63=0.17744, outfull=0.30478, vreg_v=1.5015..1.5016, fullscale_v=0.30478, division_pct=3.2471 |
| ss_cold code=8 temp=85.0 | loop | vreg_v=1.5016, idd_ua=341.24, phase_margin_deg=81.217, unity_mhz=3.0301 |
| ss_cold code=63 temp=85.0 | loop | vreg_v=1.5009, idd_ua=504.71, phase_margin_deg=91.638, unity_mhz=3.1827 |
| ss_cold temp=85.0 | startup | vreg_v=1.5012..1.5012, settle_us=0, ib_final_ua=7.1955 |
| ss_cold temp=85.0 | dac | vreg_v=1.5016, idd_ua=337.57, dnl_lsb=0.00032628, inl_lsb=0.0036939, lsb_ua=0.89439, ika_ratio=0.25012 |
| ff_hot code=8 temp=-20.0 | transfer | vreg_v=1.5013, idd_ua=414.47, error_pct=0.15268, offset_mv=47.669 |
| ff_hot code=63 temp=-20.0 | transfer | vreg_v=1.5013, idd_ua=417.22, error_pct=0.22051, offset_mv=45.344 |
| ff_hot temp=-20.0 | channel | out8=0.12878, out16=0.12765, out32=0.1271, out63=0.1266, outfull=0.20905, vreg_v=1.5011..1.5011, fullscale_v=0.20905, division_pct=1.707 |
| ff_hot code=8 temp=-20.0 | loop | vreg_v=1.5013, idd_ua=414.47, phase_margin_deg=74.074, unity_mhz=4.6463 |
| ff_hot code=63 temp=-20.0 | loop | vreg_v=1.5009, idd_ua=603.5, phase_margin_deg=83.706, unity_mhz=5.0288 |
| ff_hot temp=-20.0 | startup | vreg_v=1.5011..1.5011, settle_us=0, ib_final_ua=6.7817 |
| ff_hot temp=-20.0 | dac | vreg_v=1.5013, idd_ua=410.6, dnl_lsb=0.00016355, inl_lsb=0.002224, lsb_ua=1.134, ika_ratio=0.24997 |
| ff_hot code=8 vdd=1.7 | transfer | vreg_v=1.503, idd_ua=466.78, error_pct=0.4788, offset_mv=95.968 |
| ff_hot code=63 vdd=1.7 | transfer | vreg_v=1.5033, idd_ua=447.38, error_pct=0.24895, offset_mv=64.179 |
| ff_hot vdd=1.7 | channel | out8=0.20219, out16=0.18421, out32=0.17513, out63=0.16922, outfull=0.28194, vreg_v=1.5024..1.5024, fullscale_v=0.28194, division_pct=18.044 |
| ff_hot code=8 vdd=1.7 | loop | vreg_v=1.503, idd_ua=466.78, phase_margin_deg=74.795, unity_mhz=4.3743 |
| ff_hot code=63 vdd=1.7 | loop | vreg_v=1.5019, idd_ua=597.96, phase_margin_deg=80.855, unity_mhz=4.59 |
| ff_hot vdd=1.7 | startup | vreg_v=1.5025..1.5025, settle_us=0, ib_final_ua=9.5559 |
| ff_hot vdd=1.7 | dac | vreg_v=1.5033, idd_ua=443.57, dnl_lsb=0.00087616, inl_lsb=0.0070801, lsb_ua=1.1621, ika_ratio=0.25009 |
| tt_rc_high code=8 | transfer | vreg_v=1.5013, idd_ua=337.29, error_pct=0.088621, offset_mv=52.335 |
| tt_rc_high code=63 | transfer | vreg_v=1.5013, idd_ua=336.85, error_pct=0.25638, offset_mv=49.025 |
| tt_rc_high | channel | out8=0.16691, out16=0.16478, out32=0.16381, out63=0.16285, outfull=0.27862, vreg_v=1.5013..1.5013, fullscale_v=0.27862, division_pct=2.4716 |
| tt_rc_high code=8 | loop | vreg_v=1.5013, idd_ua=337.29, phase_margin_deg=83.415, unity_mhz=2.9982 |
| tt_rc_high code=63 | loop | vreg_v=1.5007, idd_ua=530.07, phase_margin_deg=93.726, unity_mhz=3.2148 |
| tt_rc_high | startup | vreg_v=1.501..1.501, settle_us=0, ib_final_ua=5.7626 |
| tt_rc_high | dac | vreg_v=1.5013, idd_ua=333.26, dnl_lsb=0.00018211, inl_lsb=0.0022551, lsb_ua=0.87906, ika_ratio=0.25004 |
| tt_rc_low code=8 | transfer | vreg_v=1.5015, idd_ua=415.89, error_pct=0.17735, offset_mv=51.745 |
| tt_rc_low code=63 | transfer | vreg_v=1.5015, idd_ua=422.48, error_pct=0.21385, offset_mv=48.989 |
| tt_rc_low | channel | out8=0.13837, out16=0.13725, out32=0.13658, out63=0.13537, outfull=0.22409, vreg_v=1.5013..1.5013, fullscale_v=0.22409, division_pct=2.1915 |
| tt_rc_low code=8 | loop | vreg_v=1.5015, idd_ua=415.89, phase_margin_deg=70.119, unity_mhz=4.8701 |
| tt_rc_low code=63 | loop | vreg_v=1.5011, idd_ua=575.71, phase_margin_deg=79.828, unity_mhz=5.3771 |
| tt_rc_low | startup | vreg_v=1.5013..1.5013, settle_us=0, ib_final_ua=8.5488 |
| tt_rc_low | dac | vreg_v=1.5015, idd_ua=413.2, dnl_lsb=0.00022745, inl_lsb=0.0032727, lsb_ua=1.1505, ika_ratio=0.25003 |
| ss_cold_rc_low code=8 | transfer | vreg_v=1.5012, idd_ua=394.89, error_pct=0.14865, offset_mv=40.566 |
| ss_cold_rc_low code=63 | transfer | vreg_v=1.5012, idd_ua=406.29, error_pct=0.21208, offset_mv=39.443 |
| ss_cold_rc_low | channel | out8=0.10987, out16=0.10966, out32=0.10946, out63=0.10885, outfull=0.17964, vreg_v=1.501..1.501, fullscale_v=0.17964, division_pct=0.93003 |
| ss_cold_rc_low code=8 | loop | vreg_v=1.5012, idd_ua=394.89, phase_margin_deg=70.95, unity_mhz=4.9306 |
| ss_cold_rc_low code=63 | loop | vreg_v=1.5008, idd_ua=556.71, phase_margin_deg=81.466, unity_mhz=5.4 |
| ss_cold_rc_low | startup | vreg_v=1.501..1.501, settle_us=0, ib_final_ua=7.8359 |
| ss_cold_rc_low | dac | vreg_v=1.5012, idd_ua=394.21, dnl_lsb=0.00032217, inl_lsb=0.0041813, lsb_ua=1.1572, ika_ratio=0.25002 |
| ff_hot_rc_high code=8 | transfer | vreg_v=1.5027, idd_ua=384.93, error_pct=0.82638, offset_mv=98.624 |
| ff_hot_rc_high code=63 | transfer | vreg_v=1.5031, idd_ua=358.47, error_pct=0.32962, offset_mv=64.648 |
| ff_hot_rc_high | channel | out8=0.24009, out16=0.21857, out32=0.20823, out63=0.20243, outfull=0.34753, vreg_v=1.5023..1.5023, fullscale_v=0.34753, division_pct=17.331 |
| ff_hot_rc_high code=8 | loop | vreg_v=1.5027, idd_ua=384.93, phase_margin_deg=86.199, unity_mhz=2.8543 |
| ff_hot_rc_high code=63 | loop | vreg_v=1.5015, idd_ua=546.72, phase_margin_deg=93.182, unity_mhz=3.0746 |
| ff_hot_rc_high | startup | vreg_v=1.5021, settle_us=0, ib_final_ua=6.3337 |
| ff_hot_rc_high | dac | vreg_v=1.5031, idd_ua=359.66, dnl_lsb=0.0010939, inl_lsb=0.0017015, lsb_ua=0.89368, ika_ratio=0.25009 |
| ss_cold_rc_low code=63.0 trim=31.0 | transfer | vreg_v=1.5012, idd_ua=385.55, error_pct=0.10641, offset_mv=24.985 |
| ss_cold_rc_low code=63.0 trim=31.0 | dac | vreg_v=1.5013, idd_ua=354.61, dnl_lsb=0.01531, inl_lsb=0.22079, lsb_ua=0.86673, ika_ratio=0.33381 |

| Run | Row | Status | Worst and spread |
|---|---|---|---|
| ss_1v7_85 | transfer_error | met on the schematic | 0.256584 %FS (at most 1.5) at ss_cold code=63 temp=85.0; 2 values from 0.14104 to 0.25658 |
| ss_1v7_85 | offset | measured on the schematic | 58.5841 mV (no limit) at ss_cold code=8 temp=85.0; 2 values from 54.188 to 58.584 |
| ss_1v7_85 | bandwidth | met on the schematic | 2.42673 MHz (at least 2) at ss_cold temp=85.0 |
| ss_1v7_85 | fullscale | missed on the schematic | 0.304784 V (at least 0.225, at most 0.275) at ss_cold temp=85.0 |
| ss_1v7_85 | division | met on the schematic | 3.24711 % (at most 10) at ss_cold temp=85.0 |
| ss_1v7_85 | regulator_phase_margin | met on the schematic | 81.2166 deg (at least 45) at ss_cold code=8 temp=85.0; 2 values from 81.217 to 91.638 |
| ss_1v7_85 | startup | met on the schematic | 0 us (at most 50) at ss_cold temp=85.0 |
| ff_1v9_m20 | transfer_error | met on the schematic | 0.220506 %FS (at most 1.5) at ff_hot code=63 temp=-20.0; 2 values from 0.15268 to 0.22051 |
| ff_1v9_m20 | offset | measured on the schematic | 47.6692 mV (no limit) at ff_hot code=8 temp=-20.0; 2 values from 45.344 to 47.669 |
| ff_1v9_m20 | fullscale | missed on the schematic | 0.209049 V (at least 0.225, at most 0.275) at ff_hot temp=-20.0 |
| ff_1v9_m20 | division | met on the schematic | 1.70699 % (at most 10) at ff_hot temp=-20.0 |
| ff_1v9_m20 | regulator_phase_margin | met on the schematic | 74.0743 deg (at least 45) at ff_hot code=8 temp=-20.0; 2 values from 74.074 to 83.706 |
| ff_1v9_m20 | startup | met on the schematic | 0 us (at most 50) at ff_hot temp=-20.0 |
| ff_1v7_85 | transfer_error | met on the schematic | 0.478798 %FS (at most 1.5) at ff_hot code=8 vdd=1.7; 2 values from 0.24895 to 0.4788 |
| ff_1v7_85 | offset | measured on the schematic | 95.9679 mV (no limit) at ff_hot code=8 vdd=1.7; 2 values from 64.179 to 95.968 |
| ff_1v7_85 | fullscale | missed on the schematic | 0.281936 V (at least 0.225, at most 0.275) at ff_hot vdd=1.7 |
| ff_1v7_85 | division | missed on the schematic | 18.0438 % (at most 10) at ff_hot vdd=1.7 |
| ff_1v7_85 | regulator_phase_margin | met on the schematic | 74.7947 deg (at least 45) at ff_hot code=8 vdd=1.7; 2 values from 74.795 to 80.855 |
| ff_1v7_85 | startup | met on the schematic | 0 us (at most 50) at ff_hot vdd=1.7 |
| tt_rc_high | transfer_error | met on the schematic | 0.256382 %FS (at most 1.5) at tt_rc_high code=63; 2 values from 0.088621 to 0.25638 |
| tt_rc_high | offset | measured on the schematic | 52.3347 mV (no limit) at tt_rc_high code=8; 2 values from 49.025 to 52.335 |
| tt_rc_high | fullscale | missed on the schematic | 0.27862 V (at least 0.225, at most 0.275) at tt_rc_high |
| tt_rc_high | division | met on the schematic | 2.47162 % (at most 10) at tt_rc_high |
| tt_rc_high | regulator_phase_margin | met on the schematic | 83.4155 deg (at least 45) at tt_rc_high code=8; 2 values from 83.415 to 93.726 |
| tt_rc_high | startup | met on the schematic | 0 us (at most 50) at tt_rc_high |
| tt_rc_low | transfer_error | met on the schematic | 0.213853 %FS (at most 1.5) at tt_rc_low code=63; 2 values from 0.17735 to 0.21385 |
| tt_rc_low | offset | measured on the schematic | 51.7447 mV (no limit) at tt_rc_low code=8; 2 values from 48.989 to 51.745 |
| tt_rc_low | fullscale | missed on the schematic | 0.224088 V (at least 0.225, at most 0.275) at tt_rc_low |
| tt_rc_low | division | met on the schematic | 2.19152 % (at most 10) at tt_rc_low |
| tt_rc_low | regulator_phase_margin | met on the schematic | 70.119 deg (at least 45) at tt_rc_low code=8; 2 values from 70.119 to 79.828 |
| tt_rc_low | startup | met on the schematic | 0 us (at most 50) at tt_rc_low |
| ss_cold_rc_low | transfer_error | met on the schematic | 0.212079 %FS (at most 1.5) at ss_cold_rc_low code=63; 2 values from 0.14865 to 0.21208 |
| ss_cold_rc_low | offset | measured on the schematic | 40.566 mV (no limit) at ss_cold_rc_low code=8; 2 values from 39.443 to 40.566 |
| ss_cold_rc_low | fullscale | missed on the schematic | 0.179636 V (at least 0.225, at most 0.275) at ss_cold_rc_low |
| ss_cold_rc_low | division | met on the schematic | 0.930029 % (at most 10) at ss_cold_rc_low |
| ss_cold_rc_low | regulator_phase_margin | met on the schematic | 70.95 deg (at least 45) at ss_cold_rc_low code=8; 2 values from 70.95 to 81.466 |
| ss_cold_rc_low | startup | met on the schematic | 0 us (at most 50) at ss_cold_rc_low |
| ff_hot_rc_high | transfer_error | met on the schematic | 0.82638 %FS (at most 1.5) at ff_hot_rc_high code=8; 2 values from 0.32962 to 0.82638 |
| ff_hot_rc_high | offset | measured on the schematic | 98.6242 mV (no limit) at ff_hot_rc_high code=8; 2 values from 64.648 to 98.624 |
| ff_hot_rc_high | fullscale | missed on the schematic | 0.347535 V (at least 0.225, at most 0.275) at ff_hot_rc_high |
| ff_hot_rc_high | division | missed on the schematic | 17.3308 % (at most 10) at ff_hot_rc_high |
| ff_hot_rc_high | regulator_phase_margin | met on the schematic | 86.1987 deg (at least 45) at ff_hot_rc_high code=8; 2 values from 86.199 to 93.182 |
| ff_hot_rc_high | startup | met on the schematic | 0 us (at most 50) at ff_hot_rc_high |
| ss_cold_rc_low_trim | transfer_error | met on the schematic | 0.106408 %FS (at most 1.5) at ss_cold_rc_low code=63.0 trim=31.0 |
| ss_cold_rc_low_trim | offset | measured on the schematic | 24.985 mV (no limit) at ss_cold_rc_low code=63.0 trim=31.0 |

## Findings

The bias, the regulator and the core hold at every crossing. The bias current settles within the supply ramp everywhere (0 us) and ends between 5.8 and 9.6 uA. The regulator keeps at least 70.1 degrees of phase margin (tt_rc_low, code 8). The transfer error stays within 0.83 %FS, at worst at ff_hot_rc_high and code 8. The bandwidth at ss, 1.7 V and 85 C is 2.43 MHz, 21 % above its limit. The DAC stays linear (DNL at most 0.0011 LSB, INL at most 0.0071 LSB), and its LSB moves from 0.879 uA (tt_rc_high) to 1.162 uA (ff, 1.7 V), inside the +-20 % of the design rules.

The division spread misses at ff, 1.7 V, 85 C (18.0 %) and at ff_hot_rc_high (17.3 %). This is the failure that ff_hot itself shows (18.0 %) and not a new one. OUT at code 8 sits about 19 % above OUT at code 63, which the design note "Mirror headroom in the divider core" (section ff_hot) traces to the mirror cascode at low mirror current. Full scale lands at 0.224 V at tt_rc_low, just under the 0.225 V that is bound at tt.

The trim case does not test the compliance yet. The trim sources of the DAC are tied to the trim pins (design note "Trim sources tied to the trim pins"), so a full trim drives far more than 8 uA into XP, and the DAC bench reads an LSB of 0.867 uA, an INL of 0.22 LSB and a keep-alive ratio of 0.334. In a scratch copy with the nets renamed, the same case gives a DNL of 0.0004 LSB, an INL of 0.0048 LSB, a keep-alive ratio of 0.2500 and a transfer error of 0.19 %FS at code 63.
