rudiv dac alone: current by code with XP, XN and IKA held, the code stepped 0 to 63
* IREF sinks the bias block's 8 uA, and XP and XN sit where the channel
* holds them at code 32 and tt. Each code is held 10 us and read at its end.
.param code_hold = 10u
.param code_edge = 20n
.csparam code_hold = {code_hold}
vvdd vdd 0 {vdd}
.include benches/code_steps.inc

xdut vdd 0 d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 iref xp_dac xn_dac ika_dac rudiv_dac
iiref iref 0 8u

* ammeters on the three DAC outputs, holding them
vix xp_dac 0 0.85
vixn 0 xn_dac -0.65
vika ika_dac 0 0.10
.include benches/dac_read.inc
.end
