rudiv psrr: supply ripple from VDD to OUT at 100 kHz
.param code = 32
.param acvdd = 1
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 10u

.control
set num_threads=1
save v(out) v(vreg) i(vvdd)
op
let vreg_v = v(vreg)
let idd_ua = -1e6*i(vvdd)
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"

ac lin 1 100k 100k
let psrr_db = -db(v(out))
let vreg_rejection_db = -db(v(vreg))
echo "psrr_db = $&psrr_db"
echo "vreg_rejection_db = $&vreg_rejection_db"
.endc
.end
