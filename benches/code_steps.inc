* code pins stepped from 0 to 63, one code every {code_hold}
* Bit b is a pulse train of period 2^(b+1) {code_hold}, so code k is on the
* pins from (k - 1) {code_hold} + 2 {code_edge} to k {code_hold} + {code_edge}
* and is read at k {code_hold}. Needs .param code_hold and code_edge.
vd0 d0_source 0 pulse(0 {vdd} {0*code_hold + code_edge} {code_edge} {code_edge} {1*code_hold - code_edge} {2*code_hold})
vd1 d1_source 0 pulse(0 {vdd} {1*code_hold + code_edge} {code_edge} {code_edge} {2*code_hold - code_edge} {4*code_hold})
vd2 d2_source 0 pulse(0 {vdd} {3*code_hold + code_edge} {code_edge} {code_edge} {4*code_hold - code_edge} {8*code_hold})
vd3 d3_source 0 pulse(0 {vdd} {7*code_hold + code_edge} {code_edge} {code_edge} {8*code_hold - code_edge} {16*code_hold})
vd4 d4_source 0 pulse(0 {vdd} {15*code_hold + code_edge} {code_edge} {code_edge} {16*code_hold - code_edge} {32*code_hold})
vd5 d5_source 0 pulse(0 {vdd} {31*code_hold + code_edge} {code_edge} {code_edge} {32*code_hold - code_edge} {64*code_hold})
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
.include benches/trim_pins.inc
