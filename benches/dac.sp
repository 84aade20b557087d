rudiv dac: current by code, the code stepped 0 to 63 in a transient
* One operating point at code 0, then a staircase of codes: each code pin is
* a PWL of its bit, every code is held 10 us and the currents are read at
* its end. In ngspice's HSPICE mode an op per code started from the junction
* guess and took gmin stepping 64 times. The gear method reads the ammeters
* without the trapezoidal rule's point-to-point ringing, which put about
* 5 nA on the currents. The 0-to-1 step is the slowest, the copy mirror's
* gates charging from no current; 10 us settles it within 1 nA at tt,
* ss_cold and ff_hot (the note on bench convergence has the runs).
.param code = 0
.param acvdd = 0
.csparam supply = {vdd}
.include benches/supply_dc.inc
.include benches/photodiode.inc

* ammeters on the three DAC outputs
.include cells/rudiv.spice
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg
+ ib ib fb fb hold hold xp_dac xp xn_dac xn ika_dac rudiv_probed
vix xp_dac xp 0
vixn xn xn_dac 0
vika ika_dac out 0
iin vreg out dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vix) i(vixn) i(vika) v(vreg) i(vvdd)
let codes = 64
let hold = 10e-6
let edge = 20e-9
* bit b of code k at k*hold, stepped to code k+1 from k*hold + edge
let weight = 1
foreach pin vd0 vd1 vd2 vd3 vd4 vd5
  let pw = vector(6*(codes - 1) + 2)
  let k = 0
  while k < codes - 1
    let now = floor(k/weight) - 2*floor(k/(2*weight))
    let next = floor((k + 1)/weight) - 2*floor((k + 1)/(2*weight))
    let pw[6*k] = k*hold
    let pw[6*k + 1] = supply*now
    let pw[6*k + 2] = k*hold + edge
    let pw[6*k + 3] = supply*now
    let pw[6*k + 4] = k*hold + 2*edge
    let pw[6*k + 5] = supply*next
    let k = k + 1
  end
  let pw[6*(codes - 1)] = (codes - 1)*hold
  let pw[6*(codes - 1) + 1] = supply
  alter $pin pwl = pw
  let weight = 2*weight
end
option method=gear
let stop = (codes - 1)*hold
tran $&hold $&stop
linearize i(vix) i(vixn) i(vika) v(vreg) i(vvdd)
let code = floor(time/hold + 0.5)
let ix = i(vix)
let ixn = i(vixn)
let ika = i(vika)
setscale code
wrdata dac.txt ix ixn ika
let vreg_v = v(vreg)[32]
let idd_ua = -1e6*i(vvdd)[32]
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"
.endc
.end
