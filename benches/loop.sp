rudiv loop: regulator loop gain by a probe between FB and FBIN
* Light load is code 8 with IN = 0, heavy load code 63 with IN = 63 uA.
.param code = 8
.param acvdd = 0
.param in = {code > 32 ? code*1e-6 : 0}
.include benches/supply_dc.inc
.include benches/photodiode.inc

.include cells/rudiv.spice
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg
+ ib ib fb fbin hold hold xp xp xn xn out rudiv_probed
iin vreg out dc {in}

* loop probe: series voltage and shunt current injection at FBIN
vprobe fb fbin dc 0 ac 0
iprobe 0 fbin dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vreg_v = v(vreg)
let idd_ua = -1e6*i(vvdd)
echo "vreg_v = $&vreg_v"
echo "idd_ua = $&idd_ua"

* Middlebrook's double injection: voltage ratio Tv from the first run,
* current ratio Ti = -i2/(i2 + 1) from the second, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2), written without dividing by i2 + 1
alter vprobe ac = 1
ac dec 20 10 1g
let tv = -v(fb)/v(fbin)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 1g
let i2 = i(vprobe)
let gain = (-ac1.tv*i2 - i2 - 1)/(ac1.tv*(i2 + 1) + i2 + 2)
let gain_real = real(gain)
let gain_imag = imag(gain)
wrdata loop.txt gain_real gain_imag
.endc
.end
