rudiv records: the model's THD at 100 kHz on 10 uA, code 32, by tone amplitude
.param code = 32
.param acvdd = 0
.include benches/supply_dc.inc
.include benches/photodiode.inc
ndut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv_card
iin vreg out dc 10u
itone vreg out sin(0 {amplitude} 100k 20u)

.csparam tstart = 40u
.include benches/tone_dft.inc
.end
