rudiv power: supply power from power-up at code 63, IN = 63 uA
.param code = 63
.csparam supply = {vdd}
.include cells/rudiv.spice
.include benches/supply_ramp.inc
.include benches/code_ramp.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out pwl(0 0 {tramp} 0 {tramp+1u} 63u)

.control
set num_threads=1
save v(out) v(vreg) i(vvdd)
tran 100n 80u
meas tran idd_mean avg i(vvdd) from=60u to=80u
meas tran vreg_v avg v(vreg) from=60u to=80u
meas tran out_v avg v(out) from=60u to=80u
let power_mw = -1e3*idd_mean*supply
echo "power_mw = $&power_mw"
echo "vreg_v = $&vreg_v"
echo "out_v = $&out_v"
.endc
.end
