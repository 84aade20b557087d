# XN copy mirror

The copy of ID that leaves XN comes from a second array of 63 units, steered by the same bits into NC, and an NMOS cascode mirror. The mirror must hold the same ratio to ID at every code while XN falls from about 0.73 V at code 8 to 0.49 V at code 63 (ff_hot), and it must add little noise at the noise point (code 32, IN = 10 uA, 100 kHz). A current drawn from XN refers to the input with a factor of 0.29 there, measured by injecting a test current at XN in an .ac run.

## First cut

The self-biased mirror (XRC of 3 kohm, bottom devices W/L = 48/4, cascodes 30/1) left its bottom devices in triode (Vds 0.128 V against a Vdsat of 0.146 V at code 32, tt). The cascodes then did little, and the output current followed the output cascode's Vds.

| Figure, first cut | Value |
|---|---|
| copy ratio at tt, code 8 and code 60 | 1.0047 and 0.9994 |
| copy change, XN 0.75 to 0.47 V at code 63 | 953 ppm (tt), 611 ppm (ss_cold), 1976 ppm (ff_hot, 1.7 V) |
| input-referred noise of the mirror at tt | 1.76 pA/rtHz |
| same, mirror and copy units | 1.85 pA/rtHz |

## What limits the mirror

In this kit the thermal noise of nfet_01v8 is about twice the long-channel value. A W/L = 128/16 nfet_01v8 at 32 uA has gm = 0.34 mS and 3.5 pA/rtHz of drain noise, which is a gamma near 2.1. Lower gm needs more Vdsat, and the output stack (bottom device plus cascode) must fit below XN = 0.47 V at 73 uA, which is code 63 at ff_hot where the bottom device's Vdsat is 27 % above its tt value. With regular nfet_01v8 bottom devices that fit, each one contributed 1.0 to 1.1 pA/rtHz, so the two made about 1.5 pA/rtHz before the copy units.

Resistor degeneration does not help within 0.47 V. With 3.5 kohm of res_high_po under each bottom device (0.22 V at code 63) the resistors added 0.45 pA/rtHz each, but the bottom devices went into triode and the copy moved by 4300 to 6300 ppm over the XN range.

nfet_01v8_lvt has a lower excess noise factor (a total gamma of 1.9 against 2.9 for nfet_01v8 in a single-device .noise at 32 uA), so the bottom devices are lvt. With a fixed cascode bias this broke the ratio at low codes: the lvt diode voltage at code 8 and ff_hot is only 0.46 V, the input cascode was left with 31 mV across it, and the copy was 0.13 % high at code 8 (spread 0.155 % at ff_hot).

## Design

| Device | Size | Role |
|---|---|---|
| XMNB1, XMNB2 | nfet_01v8_lvt 112/16 | bottom devices, Vdsat 0.29 V at 73 uA (ff_hot) |
| XMNC1, XMNC2 | nfet_01v8 400/2 | cascodes, Vdsat 0.08 V |
| XMNQ | nfet_01v8 4.2/9 | cascode bias diode |
| XQ6, XQ5_0 to XQ1 | unit, half and quarter cells | 1 uA plus ID/8 into XMNQ, bit 0 left out |

The cascode bias current follows the code, so the bottom devices sit at 0.36 V at code 63 and 0.21 V at code 8 (ff_hot), where the input cascode keeps 0.25 V. The regular-VT bias diode and cascodes cancel each other's threshold, and the lvt bottom devices set the diode voltage on NC.

## Results

The ratio and in_pa come from the dac and noise benches (`signoff sim`, schematic, commit 4572fd9). The split of the noise comes from ngspice's noise contributions in a scratch run of the same point.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| copy_spread_pct, codes 8 to 63 | 0.042 | 0.039 | 0.061 |
| copy_ratio | 1.0002 | 1.0001 | 1.0001 |
| mirror noise, input-referred (pA/rtHz) | 1.19 | 1.17 | 1.29 |
| mirror and copy units (pA/rtHz) | 1.32 | 1.30 | 1.44 |
| channel noise in_pa (pA/rtHz) | 8.67 | 8.95 | 8.56 |
| copy change, XN 0.75 to 0.47 V at code 63 (ppm) | 392 | 433 | 565 (561 at 1.7 V) |

The mirror adds two 20 pF gates on NC, which puts the mirror pole near 1 MHz at code 8, far above anything the DAC has to follow.

## Mismatch

Over 30 fixed-seed samples at ss_cold (dac bench, commit 4572fd9) the worse of the two outputs reached a DNL of 0.30 LSB and an INL of 0.18 LSB. XP alone reached 0.29 and 0.18 LSB, the copy alone 0.30 and 0.18 LSB.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| dnl_lsb | 0.099 | 0.302 | 0.060 |
| inl_lsb | 0.063 | 0.175 | 0.034 |
| copy_ratio | 0.9926 | 1.0085 | 0.0037 |
| copy_spread_pct | 0.41 | 2.77 | 0.54 |

The copy's spread under mismatch comes from the two unit arrays, which are drawn independently. At code 8 only eight units make each current, so with a unit sigma of about 1.2 % the copy and ID differ by about 0.6 % sigma there, and less at higher codes. This is a code-dependent error of vg that the trim cannot remove. The mirror adds almost nothing to it, because its bottom devices are 1800 um2 each.
