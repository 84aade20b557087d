* rudiv_bias: constant-gm bias for the regulator and the DAC reference sink
.subckt rudiv_bias VDD VSS VREG IB IREF

* beta multiplier
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion
XMN2 VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ K = 4
XRS RS VSS VSS sky130_fd_pr__res_high_po_0p35 l=7 $ sets 6.9 uA at tt
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.7 V
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.7 V

* regulator bias output
XMP3 IB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy

* keeper
* The zero-current state is unstable by itself (loop gain K at tiny currents), and leakage starts it within 20 us.
* This weak pull-up on VBP makes it stable, so the bias starts only through XMSU.
XMK VBP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.4 to 0.7 uA, under 8 % of the bias

* start-up
XMSU VBP STRT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, limits the kick
XMPU1 PU1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, weak pull-up
XMPU2 PU2 VSS PU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU3 STRT VSS PU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD STRT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the pull-up once VBN is up

* DAC reference
* A native diode keeps Vgs small against VREG, which holds (VREG - Vgs)/R within -10 to +18 % over the corners and crossings.
XRR1 VREG NR VSS sky130_fd_pr__res_high_po_0p35 l=75
XRR2 NR NREF VSS sky130_fd_pr__res_high_po_0p35 l=75 $ 150 kohm in all, 8 uA at tt
XMR NREF NREF VSS VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs 0.27 to 0.34 V
XMS IREF NREF VSS VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L=4: flat from 0.9 to 1.3 V

.ends
