rudiv coreloop: the core's drain-matching loop by a probe between HOLD and HOLDIN, and the response from IN to OUT
* IN = 0, ID/2 and ID. The loop gain uses the double injection of the loop
* bench, and tcl/post.tcl combines the two runs. The response from IN to
* OUT, with the probe at rest, shows the follower and mirror loop's peaking.
.param code = 8
.param acvdd = 0
.param id = {code*1e-6}
.csparam id = {id}
.include benches/supply_dc.inc
.include benches/photodiode.inc

.include cells/rudiv.spice
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg
+ ib ib fb fb hold holdin xp xp xn xn out rudiv_probed
iin vreg out dc 0 ac 0

* loop probe: series voltage and shunt current injection at HOLDIN
vprobe hold holdin dc 0 ac 0
iprobe 0 holdin dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 0 1 2
  let in = id*$point/2
  alter iin dc = $&in

  alter vprobe ac = 1
  ac dec 20 10 1g
  let tv = -v(hold)/v(holdin)
  let tv_real = real(tv)
  let tv_imag = imag(tv)
  wrdata voltage_{$point}.txt tv_real tv_imag
  alter vprobe ac = 0

  alter iprobe ac = 1
  ac dec 20 10 1g
  let i2 = i(vprobe)
  let i2_real = real(i2)
  let i2_imag = imag(i2)
  wrdata current_{$point}.txt i2_real i2_imag
  alter iprobe ac = 0

  alter iin ac = 1
  ac dec 40 1k 1g
  let out_db = vdb(out)
  wrdata response_{$point}.txt out_db
  alter iin ac = 0
end
.endc
.end
