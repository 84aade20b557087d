# Mirror headroom in the divider core

The PMOS mirror M5/M6 is a cascoded diode: M5C's drain is the mirror gate PG, and the cascode gate VBP sits one native Vgs (M10) below PG. The follower drains are held together by native self-cascodes (M3C, M4C) whose common gate is G, so M4C costs no headroom.

We first tried an NMOS level shifter from M3's drain to PG. It raised M3's drain, but it put M5C into triode at tt, and the loop through the level shifter has a second pole at PG (about 2.5 pF against 1 mS), so it needed around 15 pF on M3's drain to be stable. The cascoded diode has one pole and clears ss_cold, because full scale there is only 0.20 V.

## Budget at ss_cold

Code 63, IN = ID, VREG = 1.5 V, operating point of the schematic.

| Device | Vds (V) | Vdsat (V) |
|---|---|---|
| M1, M2 | 0.203 | 0.61 |
| M3, M4 | 0.191 | 0.116 |
| M3C | 0.288 | 0.271 |
| M5 | 0.308 | 0.168 |
| M5C | 0.508 | 0.164 |
| M6C | 0.324 | 0.166 |

M3C is the tight device, with 17 mV to spare at the nominal LSB. A 20 % high LSB at ss_cold will take it out of saturation at the top of the sweep.

## ff_hot

The cascoded diode does not fit at ff_hot. At IN = 0 the mirror carries only about 64 uA, so Vsg5 is 0.37 V (pfet_01v8_lvt VT is 0.27 V there), and M5 and M5C together need about 0.30 V plus margin. With VBP 0.37 V below PG, M5C sits at 0.10 V against a saturation voltage of 0.16 V and the mirror error reaches 1 %. A smaller shift (a wider M10 at lower current) pushes M5 into triode instead, and every variant gave 7 to 8 %FS of transfer error at code 8. The shift would have to track the PMOS threshold (about 0.2 V at ff_hot, 0.3 V at tt), or the mirror must run at a higher minimum current. This is not solved yet.
