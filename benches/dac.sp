rudiv dac: current by code into the square-law pairs, the code stepped 0 to 63 in a transient
* The DAC feeds the two square-law pairs from VREG as in the channel, so XP
* and XN move with the code as they do there. The regulator, the bias and
* the core only set VREG, IREF and OUT, so they are left out and those nodes
* are held: VREG at 1.5 V, IREF sinking the bias block's 8 uA and IKA on
* 0.10 V. One operating point at code 0, then a staircase of codes, each held
* 10 us and read at its end. In ngspice's HSPICE mode an op per code started
* from the junction guess and took gmin stepping 64 times. The 0-to-1 step is
* the slowest, the copy mirror's gates charging from no current; 10 us
* settles it within 1 nA at tt, ss_cold and ff_hot (the note on bench
* convergence has the runs).
.param code_hold = 10u
.param code_edge = 20n
.csparam code_hold = {code_hold}
vvdd vdd 0 {vdd}
vvreg vreg 0 1.5
.include benches/code_steps.inc

xdut vdd 0 d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 iref xp_dac xn_dac ika_dac rudiv_dac
iiref iref 0 8u
xpairp vreg 0 xp rudiv_ivpair
xpairn vreg 0 xn rudiv_ivpair

* ammeters on the three DAC outputs
vix xp_dac xp 0
vixn xn xn_dac 0
vika ika_dac 0 0.10
.include benches/dac_read.inc
.end
