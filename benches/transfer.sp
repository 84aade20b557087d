rudiv transfer: IN swept from 0 to ID
.param code = 8
.param acvdd = 0
.param id = {code*1e-6}
.csparam id = {id}
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vreg) i(vvdd)
op
let vreg_v = v(vreg)
let idd_ua = -1e6*i(vvdd)
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"

let step = id/64
dc iin 0 $&id $&step
let out = v(out)
wrdata transfer.txt out
.endc
.end
