rudiv core alone: IN swept 0 to ID with the gates held as at code 8
* XP and XN are the square-law pairs' nodes of the channel at code 8 and tt,
* and IKA is the keep-alive ID/4 that the DAC feeds into OUT.
.param id = 8e-6
.include cells/rudiv_core.spice

vvreg vreg 0 1.5
vmid mid 0 0.75
vxp xp 0 0.7762
vxn xn 0 0.7253
xdut vreg 0 mid xp xn out hold hold rudiv_core
ika vreg out dc {id/4}
iin vreg out dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vvreg)
op
let ivreg_ua = -1e6*i(vvreg)
echo "ivreg_ua = $&ivreg_ua"

let step = 8e-6/64
dc iin 0 8e-6 $&step
let out = v(out)
wrdata transfer.txt out
.endc
.end
