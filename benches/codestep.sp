rudiv code step: the code changes while the channel runs
* The channel starts from its operating point, and at tstep every code pin
* that changes moves at once through 1 kohm with a 1 ns edge. A row runs each
* case by its number:
*   step  1     2     3     4     5      6      7      8
*   code  8-63  63-8  8-63  63-8  16-32  31-32  32-31  8-9
*   IN    0     0     4u    4u    0      4u     4u     4u
.param step = 1
.param from = {step == 1 ? 8 : step == 2 ? 63 : step == 3 ? 8 : step == 4 ? 63 : step == 5 ? 16 : step == 6 ? 31 : step == 7 ? 32 : 8}
.param to = {step == 1 ? 63 : step == 2 ? 8 : step == 3 ? 63 : step == 4 ? 8 : step == 5 ? 32 : step == 6 ? 32 : step == 7 ? 31 : 9}
.param in = {step == 1 || step == 2 || step == 5 ? 0 : 4u}
.param tstep = 2u
.param tend = 6u
.csparam tend = {tend}
.param edge = 1n
.include cells/rudiv.spice
.include benches/photodiode.inc
.include benches/trim_pins.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc {in}

vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10k

* code pins
.func bit(c, n) {floor(c/2^n) - 2*floor(c/2^(n+1))}
vd0 d0_source 0 pwl(0 {vdd*bit(from, 0)} {tstep} {vdd*bit(from, 0)} {tstep+edge} {vdd*bit(to, 0)})
vd1 d1_source 0 pwl(0 {vdd*bit(from, 1)} {tstep} {vdd*bit(from, 1)} {tstep+edge} {vdd*bit(to, 1)})
vd2 d2_source 0 pwl(0 {vdd*bit(from, 2)} {tstep} {vdd*bit(from, 2)} {tstep+edge} {vdd*bit(to, 2)})
vd3 d3_source 0 pwl(0 {vdd*bit(from, 3)} {tstep} {vdd*bit(from, 3)} {tstep+edge} {vdd*bit(to, 3)})
vd4 d4_source 0 pwl(0 {vdd*bit(from, 4)} {tstep} {vdd*bit(from, 4)} {tstep+edge} {vdd*bit(to, 4)})
vd5 d5_source 0 pwl(0 {vdd*bit(from, 5)} {tstep} {vdd*bit(from, 5)} {tstep+edge} {vdd*bit(to, 5)})
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k

* The time step is capped at 5 ns, because the excursion peaks within about
* 100 ns of the change. OUT must settle within 1 % by the end for the post.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
option klu
tran 5n $&tend 0 5n
let out = v(out)
wrdata codestep.txt out
.endc
.end
