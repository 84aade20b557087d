* rudiv_ref: reference photodiode input, IR into XP, IR out of XN and IR/2 into IKA while RATIO is high

* select inverter, as the DAC's bit inverter
.subckt rudiv_ref_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic
.ends rudiv_ref_inv

.subckt rudiv_ref VDD VSS VREG REF RATIO IBR XP XN IKA

* ratio select
XIA VDD VSS RATIO ratio_n rudiv_ref_inv
XIB VDD VSS ratio_n ratio_p rudiv_ref_inv

* cascode bias
* IBR sets the NMOS cascode gates directly. The diode is a standard-Vt device
* over lvt cascodes, so the Vt step between the two flavours supplies most of
* the bottom Vds and only a small overdrive moves with IBR (5 to 10.5 uA).
XMBN IBR IBR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom Vds 0.25 to 0.35 V over IR and the corners
XMBQ pcas IBR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about IBR/8 for the PMOS cascode line
XMBP pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS source Vsd 0.37 to 0.56 V

* input diode, low-voltage cascode
* The input branch is never steered, so REF stays near 0.65 V at 63 uA, and a
* change of RATIO finds the mirror already running.
XMNC0 REF IBR n0 VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ wide for a small Vgs swing over IR, keeps Vds at 8 uA
XMN0 n0 REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=6 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ Vov near 0.3 V at 63 uA, the most XN allows

* copy out of XN, dump to VDD
XMN1 n1 REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=6 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ matched to XMN0
XMNC1 nd1 IBR n1 VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ matched to XMNC0, L=2 for output resistance
XMSN XN ratio_p nd1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mV at 63 uA
XMDN VDD ratio_n nd1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its XN switch

* copy into the PMOS diode
XMN2 n2 REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=6 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ matched to XMN0
XMNC2 pgate IBR n2 VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ matched to XMNC0

* PMOS diode, low-voltage cascode, two half units
* Standard-Vt PMOS keeps the diode cascode saturated at 8 uA at ff_hot, where
* lvt sources would need less Vsd than the XP copy can spare.
XMP0A p0 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ IR/2 unit, leaves pgate at 0.39 V at ss_cold and 63 uA
XMP0B p0 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ IR/2 unit
XMPC0 pgate pcas p0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ two unit cascodes, Vsd near 0.1 V at 63 uA

* copy into XP, dump to VSS
XMP1A p1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ IR/2 unit
XMP1B p1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ IR/2 unit
XMPC1 pd1 pcas p1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ matched to XMPC0
XMSP1 XP ratio_n pd1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ 35 mV at 63 uA, XP ends at 1.06 V
XMDP1 VSS ratio_p pd1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ matches its XP switch

* copy into IKA, dump to VSS
XMP2 p2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ IR/2 unit
XMPC2 pd2 pcas p2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ unit cascode
XMSP2 IKA ratio_n pd2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ OUT leaves ample headroom
XMDP2 VSS ratio_p pd2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ matches its IKA switch

.ends rudiv_ref
