rudiv dac: current by code, one operating point per code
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
echo "code ix ixn ika" > dac.txt
let code = 0
while code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let level = supply
  let v0 = level*b0
  let v1 = level*b1
  let v2 = level*b2
  let v3 = level*b3
  let v4 = level*b4
  let v5 = level*b5
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  alter vd4 dc = $&v4
  alter vd5 dc = $&v5
  op
  let ix = i(vix)
  let ixn = i(vixn)
  let ika = i(vika)
  echo "$&code $&ix $&ixn $&ika" >> dac.txt
  if code = 32
    let vreg_v = v(vreg)
    let idd_ua = -1e6*i(vvdd)
    echo "vreg_v = $&vreg_v"
    echo "idd_ua = $&idd_ua"
  end
  destroy all
  let code = code + 1
end
.endc
.end
