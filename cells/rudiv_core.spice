* rudiv divider core, OUT = Vds2 = (IN + IKA) / (Kn v)

.subckt rudiv_core VREG VSS MID XP XN OUT HOLD HOLDIN

* triode pair
* native for Vov1 0.36 to 0.8 V, W for Kn = 0.94 mA/V^2 (full scale 0.25 V at tt with vg = 2v and IKA = ID/2)
XM1 D1 XN VSS VSS sky130_fd_pr__nfet_05v0_nvt w=33 l=4 ad=9.57 as=9.57 pd=67 ps=67
* matched to M1
XM2 OUT XP VSS VSS sky130_fd_pr__nfet_05v0_nvt w=33 l=4 ad=9.57 as=9.57 pd=67 ps=67

* followers
* L=1 keeps the G node fast at half the first cut's current, W for offset and for Vgs
* low enough that M3C keeps its margin at the largest current
XM3 F3 G D1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
* matched to M3
XM4 F4 G OUT VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* native self-cascodes
* M4 takes its gate from the top of its stack, so M4C costs no headroom. Both
* cascodes share the gate G, which holds the drains of M3 and M4 together.
* wide, so that PG clears F3 at ss_cold and code 8, IN = ID, where the core
* carries most current
XM3C PG G F3 VSS sky130_fd_pr__nfet_05v0_nvt w=150 l=1.5 nf=6 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM4C G G F4 VSS sky130_fd_pr__nfet_05v0_nvt w=150 l=1.5 nf=6 ad=43.5 as=43.5 pd=300.58 ps=300.58

* cascoded mirror, input diode on PG
* L=2 for flicker and matching, W/L sized against the PG pole and PG headroom at ss_cold
XM5 P5 PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* matched to M5
XM6 P6 PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* wide for low Vdsat, since the stack has only Vsg5 at ff_hot
* L=1.25 for gain against the PG to G difference, which sets the systematic ratio error
XM5C PG VBP P5 VREG sky130_fd_pr__pfet_01v8_lvt w=500 l=1.25 ad=145 as=145 pd=1000.58 ps=1000.58
XM6C G VBP P6 VREG sky130_fd_pr__pfet_01v8_lvt w=200 l=1.25 ad=58 as=58 pd=400.58 ps=400.58
* slice of M6C on the drain-matching loop
* Three fifths, so that turning it off lifts P6 by more than the worst
* systematic drop (10.7 mV at ff_hot, code 63, IN = 0) plus 4.5 sigma of the
* amplifier's offset, with HOLD inside VBP - 50 mV to VBP + 100 mV.
XM6S G HOLDIN P6 VREG sky130_fd_pr__pfet_01v8_lvt w=300 l=1.25 ad=87 as=87 pd=600.58 ps=600.58

* cascode gate bias
* A tenth of the mirror current is turned by M12/M13 into a replica of the
* M5/M5C stack, so VBP follows |VTp| and the overdrive of the mirror over
* the whole sweep. M15 is M5C at a tenth. M14 sits in triode and stands in
* for M5, with W set so that M5 and M5C share the headroom at ff_hot.
XM11 NCOPY PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M5 at a tenth
XM12 NCOPY NCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular VT, L=2 for a matched turn-round at 2 to 12 uA
XM13 VBP NCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to M12
XM14 RTOP VBP VREG VREG sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode, W splits the ff_hot headroom
XM15 VBP VBP RTOP VREG sky130_fd_pr__pfet_01v8_lvt w=50 l=1.25 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ M5C at a tenth

* drain-matching amplifier, HOLD = A (P5 - P6)
* NMOS-input folded cascode. The inputs sit 0.16 to 0.26 V below VREG and
* HOLD must rest near VBP, which falls to about 0.48 V at ss_cold, so the
* output branch swings between a PMOS cascode and a self-cascoded NMOS mirror.
* Every bias is a scaled copy of the running mirror, so the amplifier is dead
* until the mirror carries current and cannot hold it off.
* M21 to M26 carry nf so that they are simulated on their drawn finger width,
* because the kit's PMOS |VT| is about 40 mV lower on 4 um fingers than on 8 um.
XM20 TAIL NCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of M12, I/20
XM21 FA P5 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ area for offset and flicker, 1.2 mV sigma
XM22 FB P6 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to M21
XM23 FA PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M5 at I/25, 8 um fingers clear of the narrow-width |VT|, area because its offset reaches the input almost 1:1
XM24 FB PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to M23
XM25 NA VBP FA VREG sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ folding cascode on the mirror's own VBP, narrow fingers so that FA leaves M23 50 mV
XM26 HOLD VBP FB VREG sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched to M25
XM27 NM NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vov near 0.25 V, so that NA and the lowest HOLD sit low at ss_cold
XM28 NO NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to M27
XM29 NA NA NM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode of M27
XM30 HOLD NA NO VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to M29

* HOLD follows VBP above the loop's crossover
* Without it the slice's gate stays put while VBP moves with the signal
* current, the slice stops tracking M6C and the drop in transresistance above
* the crossover costs about 10 % of bandwidth at ss, 1.7 V and 85 C.
XCHV HOLD VBP sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up
* The loop also rests with no current, G near VSS and OUT carried by M2 alone.
* XMSR copies the mirror current at 1/20 against the weak sink XMSN (0.1 to
* 0.3 uA over corners), so SENSE stays low and XMSU feeds G until the mirror
* carries a few uA. In operation the mirror carries 18 uA or more, SENSE sits
* within a few mV of VREG and XMSU is off with Vsg near zero.
XMSR SENSE PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ M5 type and length, W/20
XMSN SENSE MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for a sub-uA sink at Vgs = MID
XMSU G SENSE VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA into G, regular VT for low leakage

.ends rudiv_core
