rudiv ref alone: REF level, copy gains and their moves over IR, off-state leakage, REF step, noise
.param ibr = 7u
.include cells/rudiv_ref.spice

vvdd vdd 0 {vdd}
vvreg vreg 0 1.5
vratio ratio 0 {vdd}
iibr vdd ibr {ibr}

* reference photodiode current and junction
iir vreg ref dc 0 ac 1 pulse(0 63u 2u 10n 10n 10u 20u)
cref ref vreg 2.5p

xdut vdd 0 vreg ref ratio ibr xp xn ika rudiv_ref

* ammeters holding the three outputs
vxp xp 0 0.75
vxn xn 0 0.75
vika ika 0 0.10
hxp nxp 0 vxp 1

.control
set num_threads=1
set wr_vecnames

* REF in the dark and at full scale
op
let ref_ir0_v = v(ref)
let idd_ir0_ua = 1e6*(-i(vvdd) - @iibr[dc])
echo "ref_ir0_v = $&ref_ir0_v"
echo "idd_ir0_ua = $&idd_ir0_ua"
alter @iir[dc] = 63u
op
let ref_ir63_v = v(ref)
let idd_ir63_ua = 1e6*(-i(vvdd) - @iibr[dc])
echo "ref_ir63_v = $&ref_ir63_v"
echo "idd_ir63_ua = $&idd_ir63_ua"

* gains at 8 and 63 uA, each with the outputs at both ends of their range
* The channel pairs IR = 8 uA with the low end (0.75, 0.75, 0.10 V) and 63 uA
* with the high end (1.06, 0.47, 0.30 V). The moves are taken over all four
* points, which also covers the opposite pairing.
alter @iir[dc] = 8u
alter @vxp[dc] = 0.75
alter @vxn[dc] = 0.75
alter @vika[dc] = 0.10
op
let a = i(vxp)/8u
let b = -i(vxn)/8u
let c = i(vika)/8u
let cm = c/((a + b)/2)
set a_8_0 = "$&a"
set b_8_0 = "$&b"
set c_8_0 = "$&c"
set cm_8_0 = "$&cm"

alter @iir[dc] = 8u
alter @vxp[dc] = 1.06
alter @vxn[dc] = 0.47
alter @vika[dc] = 0.30
op
let a = i(vxp)/8u
let b = -i(vxn)/8u
let c = i(vika)/8u
let cm = c/((a + b)/2)
set a_8_1 = "$&a"
set b_8_1 = "$&b"
set c_8_1 = "$&c"
set cm_8_1 = "$&cm"

alter @iir[dc] = 63u
alter @vxp[dc] = 0.75
alter @vxn[dc] = 0.75
alter @vika[dc] = 0.10
op
let a = i(vxp)/63u
let b = -i(vxn)/63u
let c = i(vika)/63u
let cm = c/((a + b)/2)
set a_63_0 = "$&a"
set b_63_0 = "$&b"
set c_63_0 = "$&c"
set cm_63_0 = "$&cm"

alter @iir[dc] = 63u
alter @vxp[dc] = 1.06
alter @vxn[dc] = 0.47
alter @vika[dc] = 0.30
op
let a = i(vxp)/63u
let b = -i(vxn)/63u
let c = i(vika)/63u
let cm = c/((a + b)/2)
set a_63_1 = "$&a"
set b_63_1 = "$&b"
set c_63_1 = "$&c"
set cm_63_1 = "$&cm"
echo "a_8 = $a_8_0"
echo "b_8 = $b_8_0"
echo "c_8 = $c_8_0"
echo "cm_8 = $cm_8_0"
echo "a_63 = $a_63_1"
echo "b_63 = $b_63_1"
echo "c_63 = $c_63_1"
echo "cm_63 = $cm_63_1"
let pick = vector(4)
let pick[0] = $a_8_0
let pick[1] = $a_8_1
let pick[2] = $a_63_0
let pick[3] = $a_63_1
let a_move_pct = 100*(vecmax(pick) - vecmin(pick))/mean(pick)
let pick[0] = $b_8_0
let pick[1] = $b_8_1
let pick[2] = $b_63_0
let pick[3] = $b_63_1
let b_move_pct = 100*(vecmax(pick) - vecmin(pick))/mean(pick)
let pick[0] = $c_8_0
let pick[1] = $c_8_1
let pick[2] = $c_63_0
let pick[3] = $c_63_1
let c_move_pct = 100*(vecmax(pick) - vecmin(pick))/mean(pick)
let pick[0] = $cm_8_0
let pick[1] = $cm_8_1
let pick[2] = $cm_63_0
let pick[3] = $cm_63_1
let cm_move_pct = 100*(vecmax(pick) - vecmin(pick))/mean(pick)
echo "a_move_pct = $&a_move_pct"
echo "b_move_pct = $&b_move_pct"
echo "c_move_pct = $&c_move_pct"
echo "cm_move_pct = $&cm_move_pct"

* RATIO low, outputs at the middle of their range
alter @vratio[dc] = 0
alter @vxp[dc] = 0.90
alter @vxn[dc] = 0.60
alter @vika[dc] = 0.20
alter @iir[dc] = 0
op
set xp_dark = "$&i(vxp)"
set xn_dark = "$&i(vxn)"
set ika_dark = "$&i(vika)"
alter @iir[dc] = 63u
op
let xp_off_na = 1e9*i(vxp)
let xn_off_na = -1e9*i(vxn)
let ika_off_na = 1e9*i(vika)
let xp_off_move_na = 1e9*abs(i(vxp) - $xp_dark)
let xn_off_move_na = 1e9*abs(i(vxn) - $xn_dark)
let ika_off_move_na = 1e9*abs(i(vika) - $ika_dark)
echo "xp_off_na = $&xp_off_na"
echo "xn_off_na = $&xn_off_na"
echo "ika_off_na = $&ika_off_na"
echo "xp_off_move_na = $&xp_off_move_na"
echo "xn_off_move_na = $&xn_off_move_na"
echo "ika_off_move_na = $&ika_off_move_na"
alter @vratio[dc] = $&vdd
alter @vxp[dc] = 0.90
alter @vxn[dc] = 0.60
alter @vika[dc] = 0.20

* REF pole at 8 uA, from the impedance that the photodiode sees
alter @iir[dc] = 8u
ac dec 40 10k 1g
let zref = mag(v(ref))
let z3db = zref[0]/sqrt(2)
meas ac pole when zref = z3db fall = 1
let ref_pole_mhz = 1e-6*pole
echo "ref_pole_mhz = $&ref_pole_mhz"

* noise of the XP copy at 32 uA, referred to IR
alter @iir[dc] = 32u
noise v(nxp) iir lin 1 100k 100k
let noise_xp_pa = 1e12*inoise_spectrum
echo "noise_xp_pa = $&noise_xp_pa"

* step of IR from dark to 63 uA in 10 ns
alter @iir[dc] = 0
tran 1n 6u
meas tran peak max v(ref) from = 2u to = 6u
meas tran settled find v(ref) at = 6u
let ref_peak_v = peak
let ref_end_v = settled
echo "ref_peak_v = $&ref_peak_v"
echo "ref_end_v = $&ref_end_v"
.endc
.end
