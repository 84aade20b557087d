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

`make crossings` runs every case with `signoff sim` with no mismatch and two jobs (`make crossings JOBS=N` for more), on the netlists that the sign-off configuration names (the core and the pairs extracted, the other blocks from their schematics). Temperature and supply are set by `--at` on a CI corner. The swapped corners are in `crossings/rudiv.toml`, which includes the sign-off configuration and adds them. It is kept outside `signoff/` because CI runs every configuration there. Each case writes `build/crossings/RUN.log`, its arguments, its exit status and a copy of signoff's own table of the run (`spec/table.md`), and `crossings/record.tcl` quotes them, table by table, in `build/crossings/record.md`, headed by the commit that was run.

Every case is run even after a failure. Which rows are met, missed or not measured is signoff's to say, in its table. The target fails only when a case left no table or no exit status, or signoff sim stopped with an exit status above 1; a missed row (exit status 1) is shown in the table and does not fail it. The rows are those of the specification, so a row bound at tt alone is still judged. For example, `fullscale` is held only at tt because full scale moves with the threshold voltages, and it shows as missed at most crossings.

## Record

The record below was made by `make crossings` on commit 4b44b18, the cells of Revision 2 as signed off, on the schematics with no mismatch.

No simulation failed, and no block stops working at a crossing. Every row that binds at every corner holds at every crossing: transfer error at most 0.26 %FS, division at most 4.7 % (ff, 1.7 V, 85 C), DNL at most 0.0026 LSB and INL at most 0.017 LSB for ID and for its copy, regulator phase margin at least 68.5 deg (tt with res and cap low), and the bias and OUT settled within 4 us of the end of the ramp. The only row that misses is `fullscale`, which the specification holds at the typical corner alone, because full scale follows the LSB and the threshold voltages: it reads 0.179 V (ss, res low) to 0.340 V (ff, res high) over the crossings.

The bandwidth at ss, 1.7 V and 85 C is 2.34 MHz, 17 % above the 2 MHz of the `bandwidth` row. That is less than 20 % of margin, so the case is kept as a row of our own, `bandwidth_slow_hot` (ac bench, ss_cold with the temperature at 85 C).

In the trim case (code 63, trim +31, ss with res and cap low) ID into XP held DNL 0.0011 LSB and INL 0.0093 LSB, and the transfer error at code 63 was 0.19 %FS. Its `copy_spread_pct` of 48.6 % is not a fault of the copy: the dac bench's ammeter on XP also carries the 7.75 LSB of trim current, so the ratio of the copy to the XP current falls with the code.

Run on commit 4b44b18.

| Point | Bench | Figures |
|---|---|---|
| ss_cold code=8 temp=85.0 | transfer | vreg_v=1.5016, idd_ua=334.71, error_pct=0.046133, offset_mv=59.823 |
| ss_cold code=63 temp=85.0 | transfer | vreg_v=1.5017, idd_ua=332.68, error_pct=0.24233, offset_mv=54.281 |
| ss_cold temp=85.0 | ac | vreg_v=1.5013, idd_ua=393.65, gain_low=77.754, gain_peak=77.754, bw=2.3382e+06, bw_mhz=2.3382, peaking_db=0, transresistance_kohm=7.7216 |
| ss_cold temp=85.0 | channel | out8=0.18201, out16=0.18051, out32=0.17945, out63=0.17733, outfull=0.3043, vreg_v=1.5016, fullscale_v=0.3043, division_pct=2.5992 |
| ss_cold code=8 temp=85.0 | loop | vreg_v=1.5016, idd_ua=334.71, phase_margin_deg=79.846, unity_mhz=2.9794 |
| ss_cold code=63 temp=85.0 | loop | vreg_v=1.5009, idd_ua=507.9, phase_margin_deg=91.954, unity_mhz=3.1855 |
| ss_cold temp=85.0 | startup | vreg_v=1.5012..1.5012, settle_us=0, ib_final_ua=7.1955, out_settle_us=3.8452, out_final_v=0.17943 |
| ss_cold temp=85.0 | dac | vreg_v=1.5017, idd_ua=329.17, dnl_lsb=0.0011506, inl_lsb=0.0098084, dnl_xp_lsb=0.00029431, inl_xp_lsb=0.0035977, dnl_xn_lsb=0.0011506, inl_xn_lsb=0.0098084, lsb_ua=0.89446, ika_ratio=0.25012, copy_ratio=1.0002, copy_spread_pct=0.038285 |
| ff_hot code=8 temp=-20.0 | transfer | vreg_v=1.5014, idd_ua=408.76, error_pct=0.13834, offset_mv=49.156 |
| ff_hot code=63 temp=-20.0 | transfer | vreg_v=1.5014, idd_ua=406.93, error_pct=0.21861, offset_mv=45.514 |
| ff_hot temp=-20.0 | channel | out8=0.12892, out16=0.12774, out32=0.12713, out63=0.12664, outfull=0.20878, vreg_v=1.5012..1.5012, fullscale_v=0.20878, division_pct=1.7844 |
| ff_hot code=8 temp=-20.0 | loop | vreg_v=1.5014, idd_ua=408.76, phase_margin_deg=72.942, unity_mhz=4.579 |
| ff_hot code=63 temp=-20.0 | loop | vreg_v=1.5009, idd_ua=608.76, phase_margin_deg=84.106, unity_mhz=5.0403 |
| ff_hot temp=-20.0 | startup | vreg_v=1.5011..1.5011, settle_us=0, ib_final_ua=6.7817, out_settle_us=2.3311, out_final_v=0.12713 |
| ff_hot temp=-20.0 | dac | vreg_v=1.5014, idd_ua=401.94, dnl_lsb=0.00087327, inl_lsb=0.0092325, dnl_xp_lsb=0.00021952, inl_xp_lsb=0.0021354, dnl_xn_lsb=0.00087327, inl_xn_lsb=0.0092325, lsb_ua=1.1341, ika_ratio=0.24997, copy_ratio=1.0002, copy_spread_pct=0.047298 |
| ff_hot code=8 vdd=1.7 | transfer | vreg_v=1.5037, idd_ua=428.84, error_pct=0.055466, offset_mv=68.25 |
| ff_hot code=63 vdd=1.7 | transfer | vreg_v=1.5038, idd_ua=426.49, error_pct=0.18706, offset_mv=60.806 |
| ff_hot vdd=1.7 | channel | out8=0.17393, out16=0.17034, out32=0.16832, out63=0.16593, outfull=0.27489, vreg_v=1.5027..1.5027, fullscale_v=0.27489, division_pct=4.7209 |
| ff_hot code=8 vdd=1.7 | loop | vreg_v=1.5037, idd_ua=428.84, phase_margin_deg=70.833, unity_mhz=4.2469 |
| ff_hot code=63 vdd=1.7 | loop | vreg_v=1.5021, idd_ua=590.55, phase_margin_deg=80.361, unity_mhz=4.6504 |
| ff_hot vdd=1.7 | startup | vreg_v=1.5026..1.5027, settle_us=0, ib_final_ua=9.5559, out_settle_us=2.5426, out_final_v=0.16832 |
| ff_hot vdd=1.7 | dac | vreg_v=1.5039, idd_ua=421.13, dnl_lsb=0.0025261, inl_lsb=0.016699, dnl_xp_lsb=0.00083947, inl_xp_lsb=0.0081258, dnl_xn_lsb=0.0025261, inl_xn_lsb=0.016699, lsb_ua=1.1626, ika_ratio=0.25009, copy_ratio=1.0002, copy_spread_pct=0.04941 |
| tt_rc_high code=8 | transfer | vreg_v=1.5014, idd_ua=333.25, error_pct=0.086136, offset_mv=54.077 |
| tt_rc_high code=63 | transfer | vreg_v=1.5014, idd_ua=328.88, error_pct=0.25804, offset_mv=49.227 |
| tt_rc_high | channel | out8=0.16561, out16=0.16435, out32=0.16363, out63=0.1628, outfull=0.27818, vreg_v=1.5013, fullscale_v=0.27818, division_pct=1.7118 |
| tt_rc_high code=8 | loop | vreg_v=1.5014, idd_ua=333.25, phase_margin_deg=82.519, unity_mhz=2.9532 |
| tt_rc_high code=63 | loop | vreg_v=1.5007, idd_ua=538.07, phase_margin_deg=94.198, unity_mhz=3.2084 |
| tt_rc_high | startup | vreg_v=1.501..1.501, settle_us=0, ib_final_ua=5.7626, out_settle_us=3.5285, out_final_v=0.16362 |
| tt_rc_high | dac | vreg_v=1.5014, idd_ua=326.62, dnl_lsb=0.00069485, inl_lsb=0.0089756, dnl_xp_lsb=0.00023988, inl_xp_lsb=0.0020775, dnl_xn_lsb=0.00069485, inl_xn_lsb=0.0089756, lsb_ua=0.87911, ika_ratio=0.25004, copy_ratio=1.0002, copy_spread_pct=0.041571 |
| tt_rc_low code=8 | transfer | vreg_v=1.5016, idd_ua=407.84, error_pct=0.10539, offset_mv=52.991 |
| tt_rc_low code=63 | transfer | vreg_v=1.5016, idd_ua=410.4, error_pct=0.20281, offset_mv=49.09 |
| tt_rc_low | channel | out8=0.13858, out16=0.13735, out32=0.13659, out63=0.13537, outfull=0.22382, vreg_v=1.5014..1.5014, fullscale_v=0.22382, division_pct=2.3457 |
| tt_rc_low code=8 | loop | vreg_v=1.5016, idd_ua=407.84, phase_margin_deg=68.534, unity_mhz=4.7668 |
| tt_rc_low code=63 | loop | vreg_v=1.5011, idd_ua=575.92, phase_margin_deg=79.798, unity_mhz=5.3972 |
| tt_rc_low | startup | vreg_v=1.5013..1.5013, settle_us=0, ib_final_ua=8.5488, out_settle_us=2.5559, out_final_v=0.13659 |
| tt_rc_low | dac | vreg_v=1.5016, idd_ua=402.82, dnl_lsb=0.0012484, inl_lsb=0.0097874, dnl_xp_lsb=0.00029779, inl_xp_lsb=0.003223, dnl_xn_lsb=0.0012484, inl_xn_lsb=0.0097874, lsb_ua=1.1505, ika_ratio=0.25003, copy_ratio=1.0001, copy_spread_pct=0.044001 |
| ss_cold_rc_low code=8 | transfer | vreg_v=1.5012, idd_ua=392.84, error_pct=0.15443, offset_mv=41.575 |
| ss_cold_rc_low code=63 | transfer | vreg_v=1.5012, idd_ua=400.36, error_pct=0.20978, offset_mv=39.552 |
| ss_cold_rc_low | channel | out8=0.10985, out16=0.10963, out32=0.10942, out63=0.10885, outfull=0.17934, vreg_v=1.501..1.501, fullscale_v=0.17934, division_pct=0.91285 |
| ss_cold_rc_low code=8 | loop | vreg_v=1.5012, idd_ua=392.84, phase_margin_deg=69.866, unity_mhz=4.8464 |
| ss_cold_rc_low code=63 | loop | vreg_v=1.5008, idd_ua=562.48, phase_margin_deg=81.692, unity_mhz=5.414 |
| ss_cold_rc_low | startup | vreg_v=1.501, settle_us=0, ib_final_ua=7.8359, out_settle_us=2.4778, out_final_v=0.10942 |
| ss_cold_rc_low | dac | vreg_v=1.5012, idd_ua=389.94, dnl_lsb=0.0010657, inl_lsb=0.0087523, dnl_xp_lsb=0.00036742, inl_xp_lsb=0.0041088, dnl_xn_lsb=0.0010657, inl_xn_lsb=0.0087523, lsb_ua=1.1572, ika_ratio=0.25002, copy_ratio=1.0001, copy_spread_pct=0.037713 |
| ff_hot_rc_high code=8 | transfer | vreg_v=1.5033, idd_ua=351.53, error_pct=0.14224, offset_mv=70.594 |
| ff_hot_rc_high code=63 | transfer | vreg_v=1.5035, idd_ua=342.67, error_pct=0.23071, offset_mv=61.202 |
| ff_hot_rc_high | channel | out8=0.20774, out16=0.20326, out32=0.20088, out63=0.19894, outfull=0.33992, vreg_v=1.5024..1.5024, fullscale_v=0.33992, division_pct=4.3452 |
| ff_hot_rc_high code=8 | loop | vreg_v=1.5033, idd_ua=351.53, phase_margin_deg=82.977, unity_mhz=2.7628 |
| ff_hot_rc_high code=63 | loop | vreg_v=1.5015, idd_ua=548.42, phase_margin_deg=93.52, unity_mhz=3.0741 |
| ff_hot_rc_high | startup | vreg_v=1.5021..1.5021, settle_us=0, ib_final_ua=6.3337, out_settle_us=3.5198, out_final_v=0.20086 |
| ff_hot_rc_high | dac | vreg_v=1.5035, idd_ua=341.89, dnl_lsb=0.0010423, inl_lsb=0.0097187, dnl_xp_lsb=0.00065099, inl_xp_lsb=0.0021708, dnl_xn_lsb=0.0010423, inl_xn_lsb=0.0097187, lsb_ua=0.89396, ika_ratio=0.25009, copy_ratio=1.0002, copy_spread_pct=0.044755 |
| ss_cold_rc_low code=63.0 trim=31.0 | transfer | vreg_v=1.5012, idd_ua=397.59, error_pct=0.19193, offset_mv=37.375 |
| ss_cold_rc_low code=63.0 trim=31.0 | dac | vreg_v=1.5013, idd_ua=382.58, dnl_lsb=0.0010739, inl_lsb=0.0092787, dnl_xp_lsb=0.00038491, inl_xp_lsb=0.0046576, dnl_xn_lsb=0.0010739, inl_xn_lsb=0.0092787, lsb_ua=1.1571, ika_ratio=0.25004, copy_ratio=0.7868, copy_spread_pct=48.585 |

| Run | Row | Status | Worst and spread |
|---|---|---|---|
| ss_1v7_85 | transfer_error | met on the schematic | 0.242333 %FS (at most 1.5) at ss_cold code=63 temp=85.0; 2 values from 0.046133 to 0.24233 |
| ss_1v7_85 | offset | measured on the schematic | 59.8229 mV (no limit) at ss_cold code=8 temp=85.0; 2 values from 54.281 to 59.823 |
| ss_1v7_85 | bandwidth | met on the schematic | 2.33816 MHz (at least 2) at ss_cold temp=85.0 |
| ss_1v7_85 | fullscale | missed on the schematic | 0.3043 V (at least 0.225, at most 0.275) at ss_cold temp=85.0 |
| ss_1v7_85 | division | met on the schematic | 2.59922 % (at most 10) at ss_cold temp=85.0 |
| ss_1v7_85 | regulator_phase_margin | met on the schematic | 79.8463 deg (at least 45) at ss_cold code=8 temp=85.0; 2 values from 79.846 to 91.954 |
| ss_1v7_85 | startup | met on the schematic | 0 us (at most 50) at ss_cold temp=85.0 |
| ss_1v7_85 | out_settle | met on the schematic | 3.8452 us (at most 50) at ss_cold temp=85.0 |
| ff_1v9_m20 | transfer_error | met on the schematic | 0.218611 %FS (at most 1.5) at ff_hot code=63 temp=-20.0; 2 values from 0.13834 to 0.21861 |
| ff_1v9_m20 | offset | measured on the schematic | 49.1556 mV (no limit) at ff_hot code=8 temp=-20.0; 2 values from 45.514 to 49.156 |
| ff_1v9_m20 | fullscale | missed on the schematic | 0.20878 V (at least 0.225, at most 0.275) at ff_hot temp=-20.0 |
| ff_1v9_m20 | division | met on the schematic | 1.7844 % (at most 10) at ff_hot temp=-20.0 |
| ff_1v9_m20 | regulator_phase_margin | met on the schematic | 72.9424 deg (at least 45) at ff_hot code=8 temp=-20.0; 2 values from 72.942 to 84.106 |
| ff_1v9_m20 | startup | met on the schematic | 0 us (at most 50) at ff_hot temp=-20.0 |
| ff_1v9_m20 | out_settle | met on the schematic | 2.33106 us (at most 50) at ff_hot temp=-20.0 |
| ff_1v7_85 | transfer_error | met on the schematic | 0.187057 %FS (at most 1.5) at ff_hot code=63 vdd=1.7; 2 values from 0.055466 to 0.18706 |
| ff_1v7_85 | offset | measured on the schematic | 68.2499 mV (no limit) at ff_hot code=8 vdd=1.7; 2 values from 60.806 to 68.25 |
| ff_1v7_85 | fullscale | met on the schematic | 0.274894 V (at least 0.225, at most 0.275) at ff_hot vdd=1.7 |
| ff_1v7_85 | division | met on the schematic | 4.72088 % (at most 10) at ff_hot vdd=1.7 |
| ff_1v7_85 | regulator_phase_margin | met on the schematic | 70.8333 deg (at least 45) at ff_hot code=8 vdd=1.7; 2 values from 70.833 to 80.361 |
| ff_1v7_85 | startup | met on the schematic | 0 us (at most 50) at ff_hot vdd=1.7 |
| ff_1v7_85 | out_settle | met on the schematic | 2.54261 us (at most 50) at ff_hot vdd=1.7 |
| tt_rc_high | transfer_error | met on the schematic | 0.258044 %FS (at most 1.5) at tt_rc_high code=63; 2 values from 0.086136 to 0.25804 |
| tt_rc_high | offset | measured on the schematic | 54.0766 mV (no limit) at tt_rc_high code=8; 2 values from 49.227 to 54.077 |
| tt_rc_high | fullscale | missed on the schematic | 0.278179 V (at least 0.225, at most 0.275) at tt_rc_high |
| tt_rc_high | division | met on the schematic | 1.71177 % (at most 10) at tt_rc_high |
| tt_rc_high | regulator_phase_margin | met on the schematic | 82.5193 deg (at least 45) at tt_rc_high code=8; 2 values from 82.519 to 94.198 |
| tt_rc_high | startup | met on the schematic | 0 us (at most 50) at tt_rc_high |
| tt_rc_high | out_settle | met on the schematic | 3.52847 us (at most 50) at tt_rc_high |
| tt_rc_low | transfer_error | met on the schematic | 0.202812 %FS (at most 1.5) at tt_rc_low code=63; 2 values from 0.10539 to 0.20281 |
| tt_rc_low | offset | measured on the schematic | 52.9912 mV (no limit) at tt_rc_low code=8; 2 values from 49.09 to 52.991 |
| tt_rc_low | fullscale | missed on the schematic | 0.223819 V (at least 0.225, at most 0.275) at tt_rc_low |
| tt_rc_low | division | met on the schematic | 2.34575 % (at most 10) at tt_rc_low |
| tt_rc_low | regulator_phase_margin | met on the schematic | 68.5335 deg (at least 45) at tt_rc_low code=8; 2 values from 68.534 to 79.798 |
| tt_rc_low | startup | met on the schematic | 0 us (at most 50) at tt_rc_low |
| tt_rc_low | out_settle | met on the schematic | 2.55588 us (at most 50) at tt_rc_low |
| ss_cold_rc_low | transfer_error | met on the schematic | 0.209779 %FS (at most 1.5) at ss_cold_rc_low code=63; 2 values from 0.15443 to 0.20978 |
| ss_cold_rc_low | offset | measured on the schematic | 41.5752 mV (no limit) at ss_cold_rc_low code=8; 2 values from 39.552 to 41.575 |
| ss_cold_rc_low | fullscale | missed on the schematic | 0.179342 V (at least 0.225, at most 0.275) at ss_cold_rc_low |
| ss_cold_rc_low | division | met on the schematic | 0.912854 % (at most 10) at ss_cold_rc_low |
| ss_cold_rc_low | regulator_phase_margin | met on the schematic | 69.8656 deg (at least 45) at ss_cold_rc_low code=8; 2 values from 69.866 to 81.692 |
| ss_cold_rc_low | startup | met on the schematic | 0 us (at most 50) at ss_cold_rc_low |
| ss_cold_rc_low | out_settle | met on the schematic | 2.47782 us (at most 50) at ss_cold_rc_low |
| ff_hot_rc_high | transfer_error | met on the schematic | 0.230711 %FS (at most 1.5) at ff_hot_rc_high code=63; 2 values from 0.14224 to 0.23071 |
| ff_hot_rc_high | offset | measured on the schematic | 70.5944 mV (no limit) at ff_hot_rc_high code=8; 2 values from 61.202 to 70.594 |
| ff_hot_rc_high | fullscale | missed on the schematic | 0.339918 V (at least 0.225, at most 0.275) at ff_hot_rc_high |
| ff_hot_rc_high | division | met on the schematic | 4.34521 % (at most 10) at ff_hot_rc_high |
| ff_hot_rc_high | regulator_phase_margin | met on the schematic | 82.977 deg (at least 45) at ff_hot_rc_high code=8; 2 values from 82.977 to 93.52 |
| ff_hot_rc_high | startup | met on the schematic | 0 us (at most 50) at ff_hot_rc_high |
| ff_hot_rc_high | out_settle | met on the schematic | 3.51984 us (at most 50) at ff_hot_rc_high |
| ss_cold_rc_low_trim | transfer_error | met on the schematic | 0.19193 %FS (at most 1.5) at ss_cold_rc_low code=63.0 trim=31.0 |
| ss_cold_rc_low_trim | offset | measured on the schematic | 37.3753 mV (no limit) at ss_cold_rc_low code=63.0 trim=31.0 |
