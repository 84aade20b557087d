rudiv transfer: IN stepped from 0 to ID in 64 steps, OUT read where each step has settled
* A transient staircase in place of a .dc sweep: in ngspice's HSPICE mode
* every .dc point starts from the junction guess and goes through gmin
* stepping, while the staircase starts from one operating point. A 4 us hold
* read the transfer error of the 65-point sweep within 0.001 %FS at tt,
* ss_cold and ff_hot; a 1 us hold read up to 0.1 %FS high at code 8 (the
* note on bench convergence has both runs).
.param code = 8
.param acvdd = 0
.param in_full = {code*1e-6}
.param in_hold = 4u
.param in_edge = 0.2u
.csparam in_full = {in_full}
.csparam in_hold = {in_hold}
.csparam in_stop = {64*in_hold}
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc
.include benches/in_staircase.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vreg) i(vvdd)
option klu
tran $&in_hold $&in_stop
linearize v(out) v(vreg) i(vvdd)
let vreg_v = v(vreg)[0]
let idd_ua = -1e6*i(vvdd)[0]
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"
let in = in_full*time/in_stop
let out = v(out)
setscale in
wrdata transfer.txt out
.endc
.end
