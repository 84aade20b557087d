rudiv model: the channel's transistors on the transfer staircase, codes 8 and 63
* IN is the transfer bench's transient staircase (64 steps held 4 us each),
* read where each step has settled; the model card's .dc sweep steps IN alike.
.param code = 8
.param acvdd = 0
.param in_full = {code*1e-6}
.param in_hold = 4u
.param in_edge = 0.2u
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
foreach c 8 63
  alterparam code = $c
  reset
  save v(out)
  option klu
  tran $&in_hold $&in_stop
  linearize v(out)
  let in = $c*1e-6*time/in_stop
  let out = v(out)
  setscale in
  wrdata sweep_{$c}.txt out
  destroy all
end
.endc
.end
