* trim pins, steady at {trim} through 1 kohm
* trim bits from .param trim, sign and magnitude (T5 set for a negative trim)
.param trim = 0
.param trimsize = {abs(trim)}
.param tbit0 = {trimsize - 2*floor(trimsize/2)}
.param tbit1 = {floor(trimsize/2) - 2*floor(trimsize/4)}
.param tbit2 = {floor(trimsize/4) - 2*floor(trimsize/8)}
.param tbit3 = {floor(trimsize/8) - 2*floor(trimsize/16)}
.param tbit4 = {floor(trimsize/16) - 2*floor(trimsize/32)}
.param tbit5 = {trim < 0 ? 1 : 0}

vt0 t0_source 0 {vdd*tbit0}
vt1 t1_source 0 {vdd*tbit1}
vt2 t2_source 0 {vdd*tbit2}
vt3 t3_source 0 {vdd*tbit3}
vt4 t4_source 0 {vdd*tbit4}
vt5 t5_source 0 {vdd*tbit5}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
