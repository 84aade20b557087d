rudiv core alone: IN stepped 0 to ID with the gates held as at code 8
* XP and XN are the square-law pairs' nodes of the channel at code 8 and tt,
* and IKA is the keep-alive ID/2 that the DAC feeds into OUT. IN is the
* transient staircase of the transfer bench, read where each step has settled.
.param id = 8e-6
.param in_full = {id}
.param in_hold = 4u
.param in_edge = 0.2u
.csparam in_full = {in_full}
.csparam in_hold = {in_hold}
.csparam in_stop = {64*in_hold}
.include cells/rudiv_core.spice
.include benches/in_staircase.inc

vvreg vreg 0 1.5
vmid mid 0 0.75
vxp xp 0 0.7762
vxn xn 0 0.7253
xdut vreg 0 mid xp xn out hold hold rudiv_core
ika vreg out dc {id/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vvreg)
tran $&in_hold $&in_stop
linearize v(out) i(vvreg)
let ivreg_ua = -1e6*i(vvreg)[0]
echo "ivreg_ua = $&ivreg_ua"
let in = in_full*time/in_stop
let out = v(out)
setscale in
wrdata transfer.txt out
.endc
.end
