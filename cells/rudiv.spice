* rudiv channel, top level
.subckt rudiv VDD VSS VREF D0 D1 D2 D3 D4 D5 OUT VREG
xbias VDD VSS VREG ib iref rudiv_bias
xldo VDD VSS VREF ib fb fb VREG mid rudiv_ldo
xdac VDD VSS D0 D1 D2 D3 D4 D5 iref x OUT rudiv_dac
xpair VREG VSS x rudiv_ivpair
xcore VREG VSS mid x OUT rudiv_core

* estimated wire loads between blocks
Cwire_ib ib VSS 20f
Cwire_iref iref VSS 40f
Cwire_x x VSS 40f
Cwire_mid mid VSS 30f
Cwire_out OUT VSS 40f
.ends rudiv
