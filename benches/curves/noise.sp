rudiv datasheet curve: input-referred current noise at code 32, IN = 10 uA
.param code = 32
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc 10u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) iin dec 20 1k 10meg
setplot noise1
let in_pa = 1e12*inoise_spectrum
wrdata noise.txt in_pa
.endc
.end
