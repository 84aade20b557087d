* supply, pins, photodiode and load, and IN swept 0 to ID at codes 8 and 63
* in the 64 steps of the transistors' staircase
.param code = 8
.param acvdd = 0
.include benches/supply_dc.inc
.include benches/photodiode.inc
iin vreg out dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 8 63
  alterparam code = $c
  reset
  let id = $c*1e-6
  let step = id/64
  dc iin 0 $&id $&step
  let out = v(out)
  wrdata sweep_{$c}.txt out
  destroy all
end
.endc
