rudiv dac: current by code, one operating point per code
.param code = 0
.param acvdd = 0
.csparam supply = {vdd}
.include benches/supply_dc.inc
.include benches/photodiode.inc

* blocks wired as rudiv, with ammeters on the two DAC outputs
xbias vdd 0 vreg ib iref rudiv_bias
xldo vdd 0 vref ib fb fb vreg mid rudiv_ldo
xdac vdd 0 d0 d1 d2 d3 d4 d5 iref x_dac out_dac rudiv_dac
vix x_dac x 0
vika out_dac out 0
xpair vreg 0 x rudiv_ivpair
xcore vreg 0 mid x out rudiv_core
Cwire_iref iref 0 40f
Cwire_x x 0 40f
Cwire_mid mid 0 30f
Cwire_out out 0 40f
iin vreg out dc 0

.control
set num_threads=1
echo "code ix ika" > dac.txt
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
  let ika = i(vika)
  echo "$&code $&ix $&ika" >> dac.txt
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
