rudiv ivpair: ID into X swept 0 to 63 uA, VREG held at 1.5 V
.include cells/rudiv_ivpair.spice

xdut vreg 0 x rudiv_ivpair
vvreg vreg 0 1.5
iid 0 x dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(vreg)
dc iid 0 63u 1u
let out = v(x) - v(vreg)/2
wrdata transfer.txt out
.endc
.end
