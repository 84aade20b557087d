* rudiv_ldo: two-stage Miller regulator making VREG = VREF / 0.8 from VDD
.subckt rudiv_ldo VDD VSS VREF IB FB FBIN VREG MID

* bias input and tail
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB pin near 0.7 V
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 3 x IB sets the bandwidth

* input pair
* FBIN sits on the diode side, so that a rising FB lifts GATE and throttles the pass device.
XM1 DIODE FBIN TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, area for flicker noise
XM2 GATE VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, area for flicker noise

* mirror load
XM3 DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vsg at ss_cold, low Vdsat at ff_hot
XM4 GATE DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vsg at ss_cold, low Vdsat at ff_hot

* pass device
* The width is a compromise. Wider leaks more than the light load at ff_hot with GATE near VDD, narrower leaves saturation at ss_cold and 600 uA.
XMP VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=13 $ 520 um, Vdsat 0.13 V at ss_cold

* Miller compensation
XRZ GATE CZ VSS sky130_fd_pr__res_high_po_0p35 l=3 $ about 4 kohm, zero near the crossover
XCC CZ VREG sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF

* VREG decoupling and minimum load
XMD VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 $ about 20 pF
XML1 VREG IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 VREG IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 VREG IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4 VREG IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x IB keeps GATE off the VDD rail

* divider string
XR1 VREG N1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm units, 1.5 uA
XR2 N1 FB VSS sky130_fd_pr__res_high_po_0p35 l=100
XR3 FB N3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR4 N3 N4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR5 N4 MID VSS sky130_fd_pr__res_high_po_0p35 l=100
XR6 MID N6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR7 N6 N7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR8 N7 N8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR9 N8 N9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR10 N9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* FB filter
* The capacitors divide 4:1 like the string, so the feedback factor stays 0.8 at every frequency.
XCF1 VREG FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 $ 29 pF
XCF2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7 pF

* MID filter
XCM1 VREG MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 $ 29 pF, string noise pole near 10 kHz
XCM2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 $ equal to XCM1, MID tracks VREG/2

.ends
