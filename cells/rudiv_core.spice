* rudiv divider core, OUT = Vds2 = (IN + IKA) / (Kn v)

.subckt rudiv_core VREG VSS MID XP XN OUT

* triode pair
* native for Vov1 0.6 to 0.8 V, W for Kn = 1.56 mA/V^2 (full scale 0.25 V at tt)
XM1 D1 XN VSS VSS sky130_fd_pr__nfet_05v0_nvt w=27.5 l=4 ad=8 as=8 pd=56 ps=56
* matched to M1
XM2 OUT XP VSS VSS sky130_fd_pr__nfet_05v0_nvt w=27.5 l=4 ad=8 as=8 pd=56 ps=56

* followers
* Vov 0.14 V at 230 uA to save headroom on G, L=2 for follower offset
XM3 F3 G D1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
* matched to M3
XM4 F4 G OUT VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6

* native self-cascodes
* M4 takes its gate from the top of its stack, so M4C costs no headroom. Both
* cascodes share the gate G, which holds the drains of M3 and M4 together.
* native VT leaves Vds3 about 0.2 V, L=2 for cascode gain
XM3C PG G F3 VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XM4C G G F4 VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* cascoded mirror, input diode on PG
* Vov 0.2 V at 230 uA so PG clears F3 at ss_cold
XM5 P5 PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
* matched to M5
XM6 P6 PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
* low Vov, L=1.5 for gain against the PG to G difference
XM5C PG VBP P5 VREG sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 ad=87 as=87 pd=600.6 ps=600.6
XM6C G VBP P6 VREG sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 ad=87 as=87 pd=600.6 ps=600.6

* cascode gate bias, VBP one native Vgs below PG
XM10 VREG PG VBP VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 20 uA
XR10 VBP VSS VSS sky130_fd_pr__res_high_po_0p35 l=25

* start-up
* The loop also rests with no current, G near VSS and OUT carried by M2 alone.
* XMSR copies the mirror current at 1/20 against the weak sink XMSN (0.1 to
* 0.3 uA over corners), so SENSE stays low and XMSU feeds G until the mirror
* carries a few uA. In operation the mirror carries 50 uA or more, SENSE sits
* within a few mV of VREG and XMSU is off with Vsg near zero.
XMSR SENSE PG VREG VREG sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ M5 type and length, W/20
XMSN SENSE MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for a sub-uA sink at Vgs = MID
XMSU G SENSE VREG VREG sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA into G, regular VT for low leakage

* estimated wire load
Cwire_out OUT VSS 30f
Cwire_d1 D1 VSS 20f
Cwire_g G VSS 20f
Cwire_pg PG VSS 20f

.ends rudiv_core
