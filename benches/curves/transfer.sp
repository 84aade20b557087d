rudiv datasheet curve: OUT against IN from 0 to ID at codes 8, 16, 32 and 63
.param code = 8
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vreg)
* Every point of these sweeps falls back to gmin stepping, in the schematic
* as well, so the four take about 7 minutes.
foreach code 8 16 32 63
  alterparam code = $code
  reset
  let id = $code*1e-6
  let step = id/64
  dc iin 0 $&id $&step
  let out = v(out)
  wrdata transfer_{$code}.txt out
end
.endc
.end
