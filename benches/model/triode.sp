rudiv model: triode pair of the core at the gates of code 32
* The follower gate G is held at VSS, so M3 and M4 are off and the sources
* on D1 and OUT carry M1's and M2's drain currents alone.
xcore vreg 0 mid xp xn out hold hold rudiv_core
vvreg vreg 0 {vreg}
vmid mid 0 {vreg/2}
vxp xp 0 {xp}
vxn xn 0 {xn}
vout out 0 0.05
vd1 xcore.d1 0 0.05
vg xcore.g 0 0

.control
set num_threads=1
foreach vds 0.05 0.1 0.15 0.2 0.25
  alter vout dc = $vds
  alter vd1 dc = $vds
  op
  let i1 = -i(vd1)
  let i2 = -i(vout)
  echo "i1_$vds = $&i1"
  echo "i2_$vds = $&i2"
  destroy all
end
.endc
.end
