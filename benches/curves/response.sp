rudiv datasheet curve: transresistance from IN to OUT at codes 8 and 63, IN = ID/2
.param code = 8
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc {code*0.5u} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
foreach code 8 63
  alterparam code = $code
  reset
  ac dec 40 1k 100meg
  let rt_kohm = mag(v(out))/1000
  wrdata response_{$code}.txt rt_kohm
end
.endc
.end
