rudiv model: bandwidth of the core from IN to OUT at the gates of code 32
xcore vreg 0 mid xp xn out hold hold rudiv_core
vvreg vreg 0 {vreg}
vmid mid 0 {vreg/2}
vxp xp 0 {xp}
vxn xn 0 {xn}
ika vreg out dc {ika}
iin vreg out dc 10u ac 1
.include benches/photodiode.inc

.control
set num_threads=1
op
ac dec 40 1k 1g
meas ac gain_low find vdb(out) at=1k
let corner = gain_low - 3
meas ac bw when vdb(out)=$&corner fall=1
echo "bw_hz = $&bw"
.endc
.end
