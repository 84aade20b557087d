rudiv datasheet curve: VDD, VREG and OUT after the supply ramp at code 32
.param code = 32
.include cells/rudiv.spice
.include benches/supply_ramp.inc
.include benches/code_ramp.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out pwl(0 0 {tramp} 0 {tramp+1u} 16u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vreg) v(out)
tran 100n 200u
let vdd = v(vdd)
let vreg = v(vreg)
let out = v(out)
wrdata powerup.txt vdd vreg out
.endc
.end
