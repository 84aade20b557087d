rudiv noise: input-referred current noise at 100 kHz
.param code = 32
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 10u ac 1

.control
set num_threads=1
op
let vreg_v = v(vreg)
let idd_ua = -1e6*i(vvdd)
let out_v = v(out)
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"
echo "out_v = $&out_v"

noise v(out) iin lin 1 100k 100k
setplot noise1
let in_pa = 1e12*inoise_spectrum
echo "in_pa = $&in_pa"
.endc
.end
