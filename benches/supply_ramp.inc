* supplies ramped from 0 in 10 us, for benches that start from power-up
* Photocurrents start at the end of the ramp. With IN flowing while the
* supply ramps, the transient stalls in the photodiode near 2 us.
.param tramp = 10u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvref vref_source 0 pwl(0 0 {tramp} {vref})
rvref vref_source vref 10k
