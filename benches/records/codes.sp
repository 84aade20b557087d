rudiv records: the model's transfer at every code from 8 to 63
.param code = 8
.param acvdd = 0
.include benches/supply_dc.inc
.include benches/photodiode.inc
ndut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv_card
iin vreg out dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let c = 8
while c <= 63
  alterparam code = $&c
  reset
  let id = c*1e-6
  let step = id/32
  dc iin 0 $&id $&step
  let out = v(out)
  wrdata code_{$&c}.txt out
  destroy all
  let c = c + 1
end
.endc
.end
