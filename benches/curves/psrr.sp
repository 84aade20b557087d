rudiv datasheet curve: supply rejection from VDD to OUT at code 32, IN = 10 uA
.param code = 32
.param acvdd = 1
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 20 10 10meg
let psrr_db = -db(v(out))
wrdata psrr.txt psrr_db
.endc
.end
