rudiv model: one square-law pair at the channel's VREG
* X - VREG/2 at +-ipair and the standing current at ID = 0 give K7 and VT7.
xpair vreg 0 x rudiv_ivpair
vvreg vreg 0 {vreg}
iid 0 x dc 0
.csparam ipair = {ipair}

.control
set num_threads=1
op
let istand = -i(vvreg)
echo "istand = $&istand"
alter iid dc = $&ipair
op
let vup = v(x) - v(vreg)/2
echo "vup = $&vup"
let ineg = -ipair
alter iid dc = $&ineg
op
let vdown = v(x) - v(vreg)/2
echo "vdown = $&vdown"
.endc
.end
