* rudiv_dac: six-bit cascoded PMOS current DAC with a 1 uA LSB, ID into XP, a copy of ID out of XN and ID/2 into IKA

* unit source and cascode
.subckt rudiv_dac_unit VDD GATE CASC OUT
XMS src GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 12.5 um2 for 1.2 % current sigma
XMC OUT CASC src VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide lvt, Vdsat near 0.1 V
.ends rudiv_dac_unit

* half cell
* Two unit sources in series give half the current. The model's stack runs 4 % low
* at every corner, so we widen both devices to bring the ratio back.
.subckt rudiv_dac_half VDD GATE CASC OUT
XMS1 mid GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.63 l=5 ad=0.763 as=0.763 pd=5.84 ps=5.84 $ W trimmed for the 2-stack
XMS2 src GATE mid VDD sky130_fd_pr__pfet_01v8 w=2.63 l=5 ad=0.763 as=0.763 pd=5.84 ps=5.84 $ W trimmed for the 2-stack
XMC OUT CASC src VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the unit cascode
.ends rudiv_dac_half

* quarter cell, four in series, trimmed as the half cell (the 4-stack runs 6 % low)
.subckt rudiv_dac_quarter VDD GATE CASC OUT
XMS1 mid1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ W trimmed for the 4-stack
XMS2 mid2 GATE mid1 VDD sky130_fd_pr__pfet_01v8 w=2.7 l=5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ W trimmed for the 4-stack
XMS3 mid3 GATE mid2 VDD sky130_fd_pr__pfet_01v8 w=2.7 l=5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ W trimmed for the 4-stack
XMS4 src GATE mid3 VDD sky130_fd_pr__pfet_01v8 w=2.7 l=5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ W trimmed for the 4-stack
XMC OUT CASC src VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the unit cascode
.ends rudiv_dac_quarter

* bit inverter
.subckt rudiv_dac_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
.ends rudiv_dac_inv

.subckt rudiv_dac VDD VSS D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 IREF XP XN IKA

* reference diodes, 1 uA each
XMD0 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD2 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD3 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD4 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD5 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD6 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source
XMD7 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the unit source

* gate line filter
* The capacitor goes to VDD, so the gate follows supply ripple and ID does not.
* The resistor body is tied to VDD for the same reason.
XRF IREF GATE VDD sky130_fd_pr__res_high_po_0p35 l=180 $ 200 kohm, low noise above the pole
XMCF VDD GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 m=40 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 30 pF, pole near 23 kHz, lvt stays inverted at ss_cold

* start-up bypass of XRF
* HOLD charges from a weak copy of the gate line, so it only starts once IREF
* flows. Until it crosses the inverter threshold XMSU shorts XRF, and the line
* follows the diodes instead of feeding its charge back into IREF through XRF.
* In operation BYPASS sits at VSS and XMSU is off with Vgs near -0.55 V.
XMSU GATE bypass IREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm on, against 200 kohm
XMHC hold GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.1 uA, a tenth of a unit
XMCH VSS hold VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 3 pF in accumulation, well on VSS
XIH VDD VSS hold bypass rudiv_dac_inv

* cascode bias
XMBP nbias GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit copy, 1 uA
XMBN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a matched 1 uA sink
XMBN2 CASC nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a matched 1 uA sink
XMBC CASC CASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets source Vds to 0.33 to 0.43 V at 1.7 V

* bit complements
XIA0 VDD VSS D0 Dn0 rudiv_dac_inv
XIB0 VDD VSS Dn0 Dp0 rudiv_dac_inv
XIA1 VDD VSS D1 Dn1 rudiv_dac_inv
XIB1 VDD VSS Dn1 Dp1 rudiv_dac_inv
XIA2 VDD VSS D2 Dn2 rudiv_dac_inv
XIB2 VDD VSS Dn2 Dp2 rudiv_dac_inv
XIA3 VDD VSS D3 Dn3 rudiv_dac_inv
XIB3 VDD VSS Dn3 Dp3 rudiv_dac_inv
XIA4 VDD VSS D4 Dn4 rudiv_dac_inv
XIB4 VDD VSS Dn4 Dp4 rudiv_dac_inv
XIA5 VDD VSS D5 Dn5 rudiv_dac_inv
XIB5 VDD VSS Dn5 Dp5 rudiv_dac_inv

* trim bit complements
XIAT0 VDD VSS T0 Tn0 rudiv_dac_inv
XIBT0 VDD VSS Tn0 Tp0 rudiv_dac_inv
XIAT1 VDD VSS T1 Tn1 rudiv_dac_inv
XIBT1 VDD VSS Tn1 Tp1 rudiv_dac_inv
XIAT2 VDD VSS T2 Tn2 rudiv_dac_inv
XIBT2 VDD VSS Tn2 Tp2 rudiv_dac_inv
XIAT3 VDD VSS T3 Tn3 rudiv_dac_inv
XIBT3 VDD VSS Tn3 Tp3 rudiv_dac_inv
XIAT4 VDD VSS T4 Tn4 rudiv_dac_inv
XIBT4 VDD VSS Tn4 Tp4 rudiv_dac_inv
XIAT5 VDD VSS T5 Tn5 rudiv_dac_inv
XIBT5 VDD VSS Tn5 Tp5 rudiv_dac_inv

* X units, bit 5
XU5_0 VDD GATE CASC x5 rudiv_dac_unit
XU5_1 VDD GATE CASC x5 rudiv_dac_unit
XU5_2 VDD GATE CASC x5 rudiv_dac_unit
XU5_3 VDD GATE CASC x5 rudiv_dac_unit
XU5_4 VDD GATE CASC x5 rudiv_dac_unit
XU5_5 VDD GATE CASC x5 rudiv_dac_unit
XU5_6 VDD GATE CASC x5 rudiv_dac_unit
XU5_7 VDD GATE CASC x5 rudiv_dac_unit
XU5_8 VDD GATE CASC x5 rudiv_dac_unit
XU5_9 VDD GATE CASC x5 rudiv_dac_unit
XU5_10 VDD GATE CASC x5 rudiv_dac_unit
XU5_11 VDD GATE CASC x5 rudiv_dac_unit
XU5_12 VDD GATE CASC x5 rudiv_dac_unit
XU5_13 VDD GATE CASC x5 rudiv_dac_unit
XU5_14 VDD GATE CASC x5 rudiv_dac_unit
XU5_15 VDD GATE CASC x5 rudiv_dac_unit
XU5_16 VDD GATE CASC x5 rudiv_dac_unit
XU5_17 VDD GATE CASC x5 rudiv_dac_unit
XU5_18 VDD GATE CASC x5 rudiv_dac_unit
XU5_19 VDD GATE CASC x5 rudiv_dac_unit
XU5_20 VDD GATE CASC x5 rudiv_dac_unit
XU5_21 VDD GATE CASC x5 rudiv_dac_unit
XU5_22 VDD GATE CASC x5 rudiv_dac_unit
XU5_23 VDD GATE CASC x5 rudiv_dac_unit
XU5_24 VDD GATE CASC x5 rudiv_dac_unit
XU5_25 VDD GATE CASC x5 rudiv_dac_unit
XU5_26 VDD GATE CASC x5 rudiv_dac_unit
XU5_27 VDD GATE CASC x5 rudiv_dac_unit
XU5_28 VDD GATE CASC x5 rudiv_dac_unit
XU5_29 VDD GATE CASC x5 rudiv_dac_unit
XU5_30 VDD GATE CASC x5 rudiv_dac_unit
XU5_31 VDD GATE CASC x5 rudiv_dac_unit

* X units, bit 4
XU4_0 VDD GATE CASC x4 rudiv_dac_unit
XU4_1 VDD GATE CASC x4 rudiv_dac_unit
XU4_2 VDD GATE CASC x4 rudiv_dac_unit
XU4_3 VDD GATE CASC x4 rudiv_dac_unit
XU4_4 VDD GATE CASC x4 rudiv_dac_unit
XU4_5 VDD GATE CASC x4 rudiv_dac_unit
XU4_6 VDD GATE CASC x4 rudiv_dac_unit
XU4_7 VDD GATE CASC x4 rudiv_dac_unit
XU4_8 VDD GATE CASC x4 rudiv_dac_unit
XU4_9 VDD GATE CASC x4 rudiv_dac_unit
XU4_10 VDD GATE CASC x4 rudiv_dac_unit
XU4_11 VDD GATE CASC x4 rudiv_dac_unit
XU4_12 VDD GATE CASC x4 rudiv_dac_unit
XU4_13 VDD GATE CASC x4 rudiv_dac_unit
XU4_14 VDD GATE CASC x4 rudiv_dac_unit
XU4_15 VDD GATE CASC x4 rudiv_dac_unit

* X units, bit 3
XU3_0 VDD GATE CASC x3 rudiv_dac_unit
XU3_1 VDD GATE CASC x3 rudiv_dac_unit
XU3_2 VDD GATE CASC x3 rudiv_dac_unit
XU3_3 VDD GATE CASC x3 rudiv_dac_unit
XU3_4 VDD GATE CASC x3 rudiv_dac_unit
XU3_5 VDD GATE CASC x3 rudiv_dac_unit
XU3_6 VDD GATE CASC x3 rudiv_dac_unit
XU3_7 VDD GATE CASC x3 rudiv_dac_unit

* X units, bit 2
XU2_0 VDD GATE CASC x2 rudiv_dac_unit
XU2_1 VDD GATE CASC x2 rudiv_dac_unit
XU2_2 VDD GATE CASC x2 rudiv_dac_unit
XU2_3 VDD GATE CASC x2 rudiv_dac_unit

* X units, bit 1
XU1_0 VDD GATE CASC x1 rudiv_dac_unit
XU1_1 VDD GATE CASC x1 rudiv_dac_unit

* X units, bit 0
XU0_0 VDD GATE CASC x0 rudiv_dac_unit

* copy units, bit by bit as the X units
XC5_0 VDD GATE CASC c5 rudiv_dac_unit
XC5_1 VDD GATE CASC c5 rudiv_dac_unit
XC5_2 VDD GATE CASC c5 rudiv_dac_unit
XC5_3 VDD GATE CASC c5 rudiv_dac_unit
XC5_4 VDD GATE CASC c5 rudiv_dac_unit
XC5_5 VDD GATE CASC c5 rudiv_dac_unit
XC5_6 VDD GATE CASC c5 rudiv_dac_unit
XC5_7 VDD GATE CASC c5 rudiv_dac_unit
XC5_8 VDD GATE CASC c5 rudiv_dac_unit
XC5_9 VDD GATE CASC c5 rudiv_dac_unit
XC5_10 VDD GATE CASC c5 rudiv_dac_unit
XC5_11 VDD GATE CASC c5 rudiv_dac_unit
XC5_12 VDD GATE CASC c5 rudiv_dac_unit
XC5_13 VDD GATE CASC c5 rudiv_dac_unit
XC5_14 VDD GATE CASC c5 rudiv_dac_unit
XC5_15 VDD GATE CASC c5 rudiv_dac_unit
XC5_16 VDD GATE CASC c5 rudiv_dac_unit
XC5_17 VDD GATE CASC c5 rudiv_dac_unit
XC5_18 VDD GATE CASC c5 rudiv_dac_unit
XC5_19 VDD GATE CASC c5 rudiv_dac_unit
XC5_20 VDD GATE CASC c5 rudiv_dac_unit
XC5_21 VDD GATE CASC c5 rudiv_dac_unit
XC5_22 VDD GATE CASC c5 rudiv_dac_unit
XC5_23 VDD GATE CASC c5 rudiv_dac_unit
XC5_24 VDD GATE CASC c5 rudiv_dac_unit
XC5_25 VDD GATE CASC c5 rudiv_dac_unit
XC5_26 VDD GATE CASC c5 rudiv_dac_unit
XC5_27 VDD GATE CASC c5 rudiv_dac_unit
XC5_28 VDD GATE CASC c5 rudiv_dac_unit
XC5_29 VDD GATE CASC c5 rudiv_dac_unit
XC5_30 VDD GATE CASC c5 rudiv_dac_unit
XC5_31 VDD GATE CASC c5 rudiv_dac_unit
XC4_0 VDD GATE CASC c4 rudiv_dac_unit
XC4_1 VDD GATE CASC c4 rudiv_dac_unit
XC4_2 VDD GATE CASC c4 rudiv_dac_unit
XC4_3 VDD GATE CASC c4 rudiv_dac_unit
XC4_4 VDD GATE CASC c4 rudiv_dac_unit
XC4_5 VDD GATE CASC c4 rudiv_dac_unit
XC4_6 VDD GATE CASC c4 rudiv_dac_unit
XC4_7 VDD GATE CASC c4 rudiv_dac_unit
XC4_8 VDD GATE CASC c4 rudiv_dac_unit
XC4_9 VDD GATE CASC c4 rudiv_dac_unit
XC4_10 VDD GATE CASC c4 rudiv_dac_unit
XC4_11 VDD GATE CASC c4 rudiv_dac_unit
XC4_12 VDD GATE CASC c4 rudiv_dac_unit
XC4_13 VDD GATE CASC c4 rudiv_dac_unit
XC4_14 VDD GATE CASC c4 rudiv_dac_unit
XC4_15 VDD GATE CASC c4 rudiv_dac_unit
XC3_0 VDD GATE CASC c3 rudiv_dac_unit
XC3_1 VDD GATE CASC c3 rudiv_dac_unit
XC3_2 VDD GATE CASC c3 rudiv_dac_unit
XC3_3 VDD GATE CASC c3 rudiv_dac_unit
XC3_4 VDD GATE CASC c3 rudiv_dac_unit
XC3_5 VDD GATE CASC c3 rudiv_dac_unit
XC3_6 VDD GATE CASC c3 rudiv_dac_unit
XC3_7 VDD GATE CASC c3 rudiv_dac_unit
XC2_0 VDD GATE CASC c2 rudiv_dac_unit
XC2_1 VDD GATE CASC c2 rudiv_dac_unit
XC2_2 VDD GATE CASC c2 rudiv_dac_unit
XC2_3 VDD GATE CASC c2 rudiv_dac_unit
XC1_0 VDD GATE CASC c1 rudiv_dac_unit
XC1_1 VDD GATE CASC c1 rudiv_dac_unit
XC0_0 VDD GATE CASC c0 rudiv_dac_unit

* keep-alive units, ID/2
XK5_0 VDD GATE CASC k5 rudiv_dac_unit
XK5_1 VDD GATE CASC k5 rudiv_dac_unit
XK5_2 VDD GATE CASC k5 rudiv_dac_unit
XK5_3 VDD GATE CASC k5 rudiv_dac_unit
XK5_4 VDD GATE CASC k5 rudiv_dac_unit
XK5_5 VDD GATE CASC k5 rudiv_dac_unit
XK5_6 VDD GATE CASC k5 rudiv_dac_unit
XK5_7 VDD GATE CASC k5 rudiv_dac_unit
XK5_8 VDD GATE CASC k5 rudiv_dac_unit
XK5_9 VDD GATE CASC k5 rudiv_dac_unit
XK5_10 VDD GATE CASC k5 rudiv_dac_unit
XK5_11 VDD GATE CASC k5 rudiv_dac_unit
XK5_12 VDD GATE CASC k5 rudiv_dac_unit
XK5_13 VDD GATE CASC k5 rudiv_dac_unit
XK5_14 VDD GATE CASC k5 rudiv_dac_unit
XK5_15 VDD GATE CASC k5 rudiv_dac_unit
XK4_0 VDD GATE CASC k4 rudiv_dac_unit
XK4_1 VDD GATE CASC k4 rudiv_dac_unit
XK4_2 VDD GATE CASC k4 rudiv_dac_unit
XK4_3 VDD GATE CASC k4 rudiv_dac_unit
XK4_4 VDD GATE CASC k4 rudiv_dac_unit
XK4_5 VDD GATE CASC k4 rudiv_dac_unit
XK4_6 VDD GATE CASC k4 rudiv_dac_unit
XK4_7 VDD GATE CASC k4 rudiv_dac_unit
XK3_0 VDD GATE CASC k3 rudiv_dac_unit
XK3_1 VDD GATE CASC k3 rudiv_dac_unit
XK3_2 VDD GATE CASC k3 rudiv_dac_unit
XK3_3 VDD GATE CASC k3 rudiv_dac_unit
XK2_0 VDD GATE CASC k2 rudiv_dac_unit
XK2_1 VDD GATE CASC k2 rudiv_dac_unit
XK1 VDD GATE CASC k1 rudiv_dac_unit
XK0 VDD GATE CASC k0 rudiv_dac_half

* steering to X, off side to VSS
XMSX5 XP Dn5 x5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ about 20 mV at the bit current
XMDX5 VSS Dp5 x5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ matches its X switch
XMSX4 XP Dn4 x4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ about 20 mV at the bit current
XMDX4 VSS Dp4 x4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ matches its X switch
XMSX3 XP Dn3 x3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 mV at the bit current
XMDX3 VSS Dp3 x3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its X switch
XMSX2 XP Dn2 x2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 mV at the bit current
XMDX2 VSS Dp2 x2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its X switch
XMSX1 XP Dn1 x1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small bit current
XMDX1 VSS Dp1 x1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its X switch
XMSX0 XP Dn0 x0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small bit current
XMDX0 VSS Dp0 x0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its X switch

* steering to the copy mirror, off side to VSS
XMSC5 NC Dn5 c5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ as its X switch
XMDC5 VSS Dp5 c5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ matches its copy switch
XMSC4 NC Dn4 c4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ as its X switch
XMDC4 VSS Dp4 c4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ matches its copy switch
XMSC3 NC Dn3 c3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its X switch
XMDC3 VSS Dp3 c3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its copy switch
XMSC2 NC Dn2 c2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its X switch
XMDC2 VSS Dp2 c2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its copy switch
XMSC1 NC Dn1 c1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its X switch
XMDC1 VSS Dp1 c1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its copy switch
XMSC0 NC Dn0 c0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its X switch
XMDC0 VSS Dp0 c0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its copy switch

* copy mirror, ID drawn out of XN
* The cascode gates sit on a diode fed by 1 uA plus ID/8, so the bottom
* devices get more Vds at high codes, where their Vdsat is largest, and the
* input cascode keeps its Vds at code 8, where the lvt diode voltage is lowest.
XMNB1 NB1 NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=16 ad=32.5 as=32.5 pd=224.6 ps=224.6 $ Vdsat 0.29 V at 73 uA (ff_hot), long and lvt for low noise
XMNC1 NC ncb NB1 VSS sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.6 ps=800.6 $ Vdsat 0.08 V, leaves XN down to 0.47 V
XMNB2 NB2 NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=16 ad=32.5 as=32.5 pd=224.6 ps=224.6 $ matched to XMNB1
XMNC2 XN ncb NB2 VSS sky130_fd_pr__nfet_01v8 w=400 l=2 ad=116 as=116 pd=800.6 ps=800.6 $ matched to XMNC1
XMNQ ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=9 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ bottom Vds 0.36 V at code 63, 0.21 V at code 8 (ff_hot)

* cascode bias units, 1 uA and ID/8 (bit 0 left out)
XQ6 VDD GATE CASC ncb rudiv_dac_unit $ always on, keeps the cascodes biased at codes 0 and 1
XQ5_0 VDD GATE CASC q5 rudiv_dac_unit
XQ5_1 VDD GATE CASC q5 rudiv_dac_unit
XQ5_2 VDD GATE CASC q5 rudiv_dac_unit
XQ5_3 VDD GATE CASC q5 rudiv_dac_unit
XQ4_0 VDD GATE CASC q4 rudiv_dac_unit
XQ4_1 VDD GATE CASC q4 rudiv_dac_unit
XQ3_0 VDD GATE CASC q3 rudiv_dac_unit
XQ2 VDD GATE CASC q2 rudiv_dac_half
XQ1 VDD GATE CASC q1 rudiv_dac_quarter

* steering to the cascode bias, off side to VSS
XMSQ5 ncb Dn5 q5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at most
XMDQ5 VSS Dp5 q5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its bias switch
XMSQ4 ncb Dn4 q4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at most
XMDQ4 VSS Dp4 q4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its bias switch
XMSQ3 ncb Dn3 q3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at most
XMDQ3 VSS Dp3 q3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its bias switch
XMSQ2 ncb Dn2 q2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at most
XMDQ2 VSS Dp2 q2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its bias switch
XMSQ1 ncb Dn1 q1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at most
XMDQ1 VSS Dp1 q1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its bias switch

* trim sources, LSB/4 steps
XT0 VDD GATE CASC trim0 rudiv_dac_quarter
XT1 VDD GATE CASC trim1 rudiv_dac_half
XT2_0 VDD GATE CASC trim2 rudiv_dac_unit
XT3_0 VDD GATE CASC trim3 rudiv_dac_unit
XT3_1 VDD GATE CASC trim3 rudiv_dac_unit
XT4_0 VDD GATE CASC trim4 rudiv_dac_unit
XT4_1 VDD GATE CASC trim4 rudiv_dac_unit
XT4_2 VDD GATE CASC trim4 rudiv_dac_unit
XT4_3 VDD GATE CASC trim4 rudiv_dac_unit

* trim magnitude into TR, off side to VSS
XMST0 TR Tn0 trim0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT0 VSS Tp0 trim0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST1 TR Tn1 trim1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT1 VSS Tp1 trim1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST2 TR Tn2 trim2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT2 VSS Tp2 trim2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST3 TR Tn3 trim3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT3 VSS Tp3 trim3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST4 TR Tn4 trim4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDT4 VSS Tp4 trim4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim sign, T5 low into XP, high into XN
XMTP XP Tp5 TR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN XN Tn5 TR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering to IKA, off side to VSS
XMSK5 IKA Dn5 k5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OUT leaves ample headroom
XMDK5 VSS Dp5 k5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its IKA switch
XMSK4 IKA Dn4 k4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OUT leaves ample headroom
XMDK4 VSS Dp4 k4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its IKA switch
XMSK3 IKA Dn3 k3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OUT leaves ample headroom
XMDK3 VSS Dp3 k3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its IKA switch
XMSK2 IKA Dn2 k2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OUT leaves ample headroom
XMDK2 VSS Dp2 k2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its IKA switch
XMSK1 IKA Dn1 k1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OUT leaves ample headroom
XMDK1 VSS Dp1 k1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its IKA switch
XMSK0 IKA Dn0 k0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OUT leaves ample headroom
XMDK0 VSS Dp0 k0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its IKA switch


.ends rudiv_dac
