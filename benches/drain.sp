rudiv drain: the core's drain-matching error over the IN staircase
* tcl/drain.tcl runs this deck behind the header and the cells, and adds
* the control block that saves the mirror's, followers' and M1's fingers.
.param code = 8
.param acvdd = 0
.param in_full = {code*1e-6}
.param in_hold = 4u
.param in_edge = 0.2u
.csparam in_hold = {in_hold}
.csparam in_stop = {64*in_hold}
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc
.include benches/in_staircase.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
