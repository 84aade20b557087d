rudiv startup: bias current and OUT after the supply ramp
.param code = 32
.include benches/supply_ramp.inc
.include benches/code_ramp.inc
.include benches/photodiode.inc

* ammeter in the bias line
.include cells/rudiv.spice
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg
+ ib_bias ib_ldo fb fb hold hold xp xp xn xn out rudiv_probed
vib ib_bias ib_ldo 0
iin vreg out pwl(0 0 {tramp} 0 {tramp+1u} 16u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vib) v(vreg) v(out)
* OUT follows the gate-line filter for tens of microseconds, so the record
* runs to 200 us and its last tenth is flat enough to give OUT's final value.
tran 100n 200u
let ib = i(vib)
let out = v(out)
wrdata startup.txt ib out
meas tran vreg_v find v(vreg) at=200u
echo "vreg_v = $&vreg_v"
.endc
.end
