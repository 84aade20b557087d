* currents by code on the ammeters vix (into XP), vixn (out of XN) and vika
* (into IKA), read at the end of each code of code_steps.inc
* The gear method reads the ammeters without the trapezoidal rule's
* point-to-point ringing, which put about 5 nA on the currents. KLU solves
* the extracted DAC about 1.7 times as fast as the default solver, with the
* same currents to 0.1 pA. A charge tolerance ten times the default takes
* 45 % fewer time points and moves no current by more than 0.05 nA, since
* every current is read where its code has settled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vix) i(vixn) i(vika) i(vvdd)
option method=gear
option klu
option chgtol=1e-13
let stop = 63*code_hold
tran $&code_hold $&stop
linearize i(vix) i(vixn) i(vika) i(vvdd)
let code = floor(time/code_hold + 0.5)
let ix = i(vix)
let ixn = i(vixn)
let ika = i(vika)
setscale code
wrdata dac.txt ix ixn ika
let idd_ua = -1e6*i(vvdd)[32]
echo "idd_ua = $&idd_ua"
.endc
