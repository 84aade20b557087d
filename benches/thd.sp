rudiv thd: 1 uA tone at 100 kHz on 10 uA, code 32
* We read four whole periods from 160 to 200 us, after the DAC gate line and
* MID have settled from power-up, because their drift leaks into every
* harmonic. Read from 70 us, OUT still drifted by up to 140 uV a period at tt
* and the figure came out 0.118 % against 0.047 % settled. From 160 us the
* drift is under 0.15 uV a period at tt, ss_cold and ff_hot.
.param code = 32
.include cells/rudiv.spice
.include benches/supply_ramp.inc
.include benches/code_ramp.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out pwl(0 0 {tramp} 0 {tramp+1u} 10u)
itone vreg out sin(0 1u 100k 60u)

.control
set num_threads=1
save v(out) v(vreg)
* four whole periods, read as a DFT on the tone's harmonics
tran 20n 200u 160u 20n
linearize v(out)
let samples = length(time) - 1
let t = time[0,samples-1]
let y = v(out)[0,samples-1]
let omega = 2*pi*100e3
let a1 = mean(y*cos(omega*t))
let b1 = mean(y*sin(omega*t))
let fundamental = sqrt(a1^2 + b1^2)
let harmonics = 0
let order = 2
while order <= 5
  let harmonics = harmonics + mean(y*cos(order*omega*t))^2 + mean(y*sin(order*omega*t))^2
  let order = order + 1
end
let thd_pct = 100*sqrt(harmonics)/fundamental
let tone_mv = 2e3*fundamental
echo "thd_pct = $&thd_pct"
echo "tone_mv = $&tone_mv"
.endc
.end
