rudiv overrange: IN falls from twice full scale to ID/2 at code 8
* tcl/overrange.tcl runs this deck behind the header and the cells, and adds
* the control block that saves every core finger's Vds and Vdsat.
* IN is the overload IOVER on top of the steady ID/2. IOVER's dc value is 0,
* so the ac run's operating point is the end point, ID/2.
.param code = 8
.param acvdd = 0
.param id = {code*1e-6}
.param fall = 0.5u
.csparam fall = {fall}
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc {id/2} ac 1
iover vreg out dc 0 pwl(0 {1.5*id} {fall} {1.5*id} {fall+10n} 0)
