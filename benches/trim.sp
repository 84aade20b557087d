rudiv trim: offset trim search by operating points
* tcl/trim.tcl runs this deck in ngspice's pipe mode behind the model header
* and the cells, and sets the code, trim and IN sources by alter.
.param code = 8
.param acvdd = 0
.include cells/rudiv.spice
.include benches/supply_dc.inc
.include benches/photodiode.inc

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv
iin vreg out dc {code*0.5u}

.control
set num_threads=1
option klu
.endc
.end
