rudiv ac: bandwidth from the photocurrent to OUT
.param code = 32
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 10u ac 1

.control
set num_threads=1
save v(out) v(vreg) i(vvdd)
op
let vreg_v = v(vreg)
let idd_ua = -1e6*i(vvdd)
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"

ac dec 40 1k 1g
meas ac gain_low find vdb(out) at=1k
meas ac gain_peak max vdb(out)
let corner = gain_low - 3
meas ac bw when vdb(out)=$&corner fall=1
let bw_mhz = bw/1e6
let peaking_db = gain_peak - gain_low
let transresistance_kohm = 10^(gain_low/20)/1000
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "transresistance_kohm = $&transresistance_kohm"
.endc
.end
