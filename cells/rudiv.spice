* rudiv channel, top level

* the blocks, with the nets that benches probe brought out in pairs
.subckt rudiv_probed VDD VSS VREF D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 OUT VREG
+ IB_BIAS IB_LDO FB FBIN HOLD HOLDIN XP_DAC XP XN_DAC XN IKA
xbias VDD VSS VREG IB_BIAS iref rudiv_bias
xldo VDD VSS VREF IB_LDO FB FBIN VREG mid rudiv_ldo
xdac VDD VSS D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 iref XP_DAC XN_DAC ka rudiv_dac
xkeep VSS ka IKA rudiv_keepalive
xpairp VREG VSS XP rudiv_ivpair
xpairn VREG VSS XN rudiv_ivpair
xcore VREG VSS mid XP XN OUT HOLD HOLDIN rudiv_core

* estimated wire loads between blocks
Cwire_ib IB_BIAS VSS 20f
Cwire_iref iref VSS 40f
Cwire_xp XP VSS 40f
Cwire_xn XN VSS 40f
Cwire_mid mid VSS 30f
Cwire_out OUT VSS 40f
.ends rudiv_probed

.subckt rudiv VDD VSS VREF D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 OUT VREG
xwired VDD VSS VREF D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 OUT VREG
+ ib ib fb fb hold hold xp xp xn xn OUT rudiv_probed
.ends rudiv
