rudiv model: DAC currents, regulator and pair nodes at codes 8, 32 and 63
.param code = 8
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

* ammeters on the three DAC outputs
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg
+ ib ib fb fb hold hold xp_dac xp xn_dac xn ika_dac rudiv_probed
vix xp_dac xp 0
vixn xn xn_dac 0
vika ika_dac out 0
iin vreg out dc 0

.control
set num_threads=1
foreach c 8 32 63
  alterparam code = $c
  reset
  option klu
  op
  let ix = i(vix)
  let ixn = i(vixn)
  let ika = i(vika)
  let xp = v(xp)
  let xn = v(xn)
  let vreg = v(vreg)
  let vref = v(vref)
  let idd = -i(vvdd)
  echo "ix_$c = $&ix"
  echo "ixn_$c = $&ixn"
  echo "ika_$c = $&ika"
  echo "xp_$c = $&xp"
  echo "xn_$c = $&xn"
  echo "vreg_$c = $&vreg"
  echo "vref_$c = $&vref"
  echo "idd_$c = $&idd"
  destroy all
end
.endc
.end
