* steady supplies and code pins, for benches that start from an operating point
* Needs .param code and acvdd.
.include benches/bits.inc

vvdd vdd 0 dc {vdd} ac {acvdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k

* code pins through 1 kohm
vd0 d0_source 0 {vdd*bit0}
vd1 d1_source 0 {vdd*bit1}
vd2 d2_source 0 {vdd*bit2}
vd3 d3_source 0 {vdd*bit3}
vd4 d4_source 0 {vdd*bit4}
vd5 d5_source 0 {vdd*bit5}
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
.include benches/trim_pins.inc
