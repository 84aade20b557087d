rudiv model: the channel's transistors on the transfer sweep
.include cells/rudiv.spice
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
.include benches/model/sweep.inc
.end
