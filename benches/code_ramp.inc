* code pins that rise with the supply and then hold {code}
* Needs .param code and the supply ramp.
.include benches/bits.inc

vd0 d0_source 0 pwl(0 0 {tramp} {vdd*bit0})
vd1 d1_source 0 pwl(0 0 {tramp} {vdd*bit1})
vd2 d2_source 0 pwl(0 0 {tramp} {vdd*bit2})
vd3 d3_source 0 pwl(0 0 {tramp} {vdd*bit3})
vd4 d4_source 0 pwl(0 0 {tramp} {vdd*bit4})
vd5 d5_source 0 pwl(0 0 {tramp} {vdd*bit5})
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
.include benches/trim_pins.inc
