# Block run of rudiv_ref

`rudiv_ref` is the input cell of the ratiometric mode, drawn so far as a schematic and not yet placed in the channel. REF enters an lvt NMOS diode (64/6 um) under a wide lvt cascode. Two matched copies of it sink IR out of XN and feed a PMOS diode, and the PMOS side is built from IR/2 units (64/3 um standard-Vt sources under lvt cascodes), two for the diode, two for the XP copy and one for the IKA copy, so c = 0.5 by matching. The cascodes take their gates from IBR, the bias block's fixed current: it flows into a standard-Vt NMOS diode whose gate is the line of the lvt NMOS cascodes, and a copy of about IBR/8 sets the PMOS cascode line. IBR enters no copy, and the input diode carries IR alone. RATIO steers the three copies between their nodes and dumps (VSS for the sources, VDD for the sink) through a local inverter pair, and the input branch is never steered.

Every current source sits on VDD. A PMOS source on VREG would leave 0.44 V under XP at 1.06 V. The XN copy dumps to VDD, so the regulator never sees up to 63 uA switch. Standard-Vt PMOS sources keep the diode's cascode in saturation at 8 uA at ff_hot, where lvt sources put a at 1.011.

## Run

`make ref-block` on the cells of 9cb4921 (`benches/ref_block.sp`, the cell alone, IBR an ideal 7 uA unless named, 2.5 pF on REF). The gains a, b and c are the currents into XP, out of XN and into IKA over IR, at IR = 8 and 63 uA with XP, XN and IKA at 0.75, 0.75 and 0.10 V and at 1.06, 0.47 and 0.30 V. A move is the spread of a gain over those four points, and m = (a + b)/2.

| Condition | REF at 63 uA (V) | REF peak, 0 to 63 uA in 10 ns (V) | REF pole at 8 uA (MHz) | Move of a / b / c / c/m (%) | Noise of the XP copy at 32 uA, 100 kHz (pA/rtHz) |
|---|---|---|---|---|---|
| tt | 0.643 | 0.669 | 3.16 | 0.071 / 0.078 / 0.055 / 0.040 | 5.84 |
| ss_cold | 0.673 | 0.708 | 3.51 | 0.097 / 0.062 / 0.080 / 0.050 | 5.65 |
| ff_hot | 0.612 | 0.627 | 2.69 | 0.045 / 0.132 / 0.031 / 0.064 | 6.08 |
| ff, 1.7 V, 85 C | 0.612 | 0.627 | 2.69 | 0.120 / 0.136 / 0.085 / 0.073 | 6.08 |
| limit | at most 1.0 | at most 1.0 | at least 2 | at most 0.2 each | |

With RATIO low, IR from 0 to 63 uA moves the currents into XP, XN and IKA by at most 0.34 nA (XP at ff, 1.7 V, 85 C) against 1 nA. REF is at 0 V in the dark, since the bench's photodiode has no dark current. The cell draws 1.1 to 1.2 uA besides IBR and the copies.

The denominator's noise reaches IN scaled by IN/ID, so at IN = 10 uA and IR = 32 uA the XP copy's 5.8 to 6.1 pA/rtHz come to about 1.9 pA/rtHz at the input. About three quarters of it is thermal noise of the four devices in the XP path (NMOS diode, NMOS feed, PMOS diode, PMOS copy), whose overdrive the XN range bounds.

## Open

The moves depend on IBR, which follows the bias block's constant-gm current over the corners. At 5 and 10.5 uA they hold at tt (0.119 % at most) but b moves by 0.211 to 0.224 % at ff_hot and at ff, 1.7 V, 85 C, and a by 0.244 % at ff, 1.7 V, 85 C with 10.5 uA. At 8 uA and ff the input cascode's Vds must stay low, while at 63 uA the XN copy's bottom device needs its Vds high. A bias of the NMOS cascode line that tracks the bottom device's overdrive is the next step, to be judged with the bias block's own IBR once the cell is in the channel. A stack of two lvt diodes tracked Vt but left the XN copy out of saturation at ss_cold. Mismatch has not been run; the gains' moves over IR depend on Vt offsets between the mirror's devices, since gm/I differs between 8 and 63 uA.
