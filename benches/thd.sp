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

.csparam tstart = 160u
.include benches/tone_dft.inc
.end
