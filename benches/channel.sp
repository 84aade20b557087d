rudiv channel: division from power-up over codes 8, 16, 32 and 63
* Codes change every 10 us after 60 us of power-up, with IN = ID/2, and the
* last segment holds code 32 at IN = ID. OUT is averaged over the last
* 2 us of each segment.
.include cells/rudiv.spice
.include benches/supply_ramp.inc
.include benches/photodiode.inc
.include benches/trim_pins.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv

* segment edges
.param t1 = 60u
.param t2 = 70u
.param t3 = 80u
.param t4 = 90u
.param tend = 100u
.param edge = 1n
.param high = {vdd}

* code pins: 8, 16, 32, 63, 32
vd0 d0_source 0 pwl(0 0 {t3} 0 {t3+edge} {high} {t4} {high} {t4+edge} 0)
vd1 d1_source 0 pwl(0 0 {t3} 0 {t3+edge} {high} {t4} {high} {t4+edge} 0)
vd2 d2_source 0 pwl(0 0 {t3} 0 {t3+edge} {high} {t4} {high} {t4+edge} 0)
vd3 d3_source 0 pwl(0 0 {tramp} {high} {t1} {high} {t1+edge} 0 {t3} 0 {t3+edge} {high} {t4} {high} {t4+edge} 0)
vd4 d4_source 0 pwl(0 0 {t1} 0 {t1+edge} {high} {t2} {high} {t2+edge} 0 {t3} 0 {t3+edge} {high} {t4} {high} {t4+edge} 0)
vd5 d5_source 0 pwl(0 0 {t2} 0 {t2+edge} {high})
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k

* photocurrent: ID/2 at each code, then ID at code 32
iin vreg out pwl(0 0 {tramp} 0 {tramp+1u} 4u {t1} 4u {t1+10n} 8u {t2} 8u {t2+10n} 16u {t3} 16u {t3+10n} 31.5u {t4} 31.5u {t4+10n} 32u)

.control
set num_threads=1
save v(out) v(vreg)
option klu
tran 100n 100u
meas tran out8 avg v(out) from=58u to=60u
meas tran out16 avg v(out) from=68u to=70u
meas tran out32 avg v(out) from=78u to=80u
meas tran out63 avg v(out) from=88u to=90u
meas tran outfull avg v(out) from=98u to=100u
meas tran vreg_v avg v(vreg) from=58u to=60u
echo "vreg_v = $&vreg_v"
echo "code share out" > channel.txt
echo "8 0.5 $&out8" >> channel.txt
echo "16 0.5 $&out16" >> channel.txt
echo "32 0.5 $&out32" >> channel.txt
echo "63 0.5 $&out63" >> channel.txt
echo "32 1.0 $&outfull" >> channel.txt
.endc
.end
