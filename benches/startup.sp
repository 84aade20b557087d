rudiv startup: bias current after the supply ramp
.param code = 32
.include benches/supply_ramp.inc
.include benches/code_ramp.inc
.include benches/photodiode.inc

* blocks wired as rudiv, with an ammeter in the bias line
xbias vdd 0 vreg ib iref rudiv_bias
vib ib ib_ldo 0
xldo vdd 0 vref ib_ldo fb fb vreg mid rudiv_ldo
xdac vdd 0 d0 d1 d2 d3 d4 d5 iref x out rudiv_dac
xpair vreg 0 x rudiv_ivpair
xcore vreg 0 mid x out rudiv_core
Cwire_iref iref 0 40f
Cwire_x x 0 40f
Cwire_mid mid 0 30f
Cwire_out out 0 40f
iin vreg out pwl(0 0 {tramp} 0 {tramp+1u} 16u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vib) v(vreg) v(out)
tran 100n 100u
let ib = i(vib)
wrdata startup.txt ib
meas tran vreg_v find v(vreg) at=100u
echo "vreg_v = $&vreg_v"
.endc
.end
