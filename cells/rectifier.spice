* full-wave current rectifier

* Detector pair with two half tails and a source resistor between them, so the degeneration carries no
* DC current. Each drain current is copied twice; each half-wave node takes one copy in and sinks the
* other, and its diode keeps only the positive difference. The two halves add in a PMOS output mirror,
* which sources abs(I+ - I-) into SUM.
* deg_l sets the degeneration resistor (0.5 um is none worth counting). A degenerated detector runs
* shorter tails (tail_l) with a res_high_po, and scales its output back down with a longer output device
* (out_l), because the behavioural res_xhigh_po body stalls the transient at these swings.
* pair_w, pair_l, mirror_w and mirror_l size the detector pair and every mirror device. The defaults
* are the matched taps on O1 to O5, 25 um2 a device, because a held sample sees a detector's offset
* to first order. They give 1.9 mV (sigma) at the pair's input, against 8.4 mV for the first cut's
* devices. 100 um2 reaches 0.9 mV, but its gate capacitance holds back each half wave at the
* crossings, and the ripple that this adds puts the wake row over its limit at ff_hot.
.subckt rectifier VDDA VSS VBN INP INN IOUT deg_l=0.5 tail_l=18 out_l=5 pair_w=5 pair_l=5
+ mirror_w=5 mirror_l=5

* detector pair, deep weak inversion at 8.5 nA a side
* W/L stays 1 at every size, so that the matched taps keep the first cut's knee
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
XR1 S1 S2 VSS sky130_fd_pr__res_high_po W=0.35 L={deg_l}

* half tails: four long devices in series, about 6 nA at L=18
* L above 18 at W=0.42 has a negative Pclm in the ss models, which stops ngspice
XT1 S1 VBN T1A VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2 T1A VBN T1B VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3 T1B VBN T1C VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4 T1C VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT5 S2 VBN T2A VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT6 T2A VBN T2B VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT7 T2B VBN T2C VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XT8 T2C VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L={tail_l} ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS diodes and their copies
* Each copy's mismatch refers one for one to the pair's input, so they are sized with the pair.
XP1 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XP2 D2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XP3 HA D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XP4 G1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XP5 HB D2 VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XP6 G2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}

* NMOS sinks: I- out of HA, I+ out of HB, sized as the PMOS copies
XN1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XN2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XN3 HA G2 VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XN4 HB G1 VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}

* half-wave diodes and their copies into the output mirror
* A gain error between the two halves acts as an offset on a half-period sample, so these match too.
XN5 HA HA VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XN6 HB HB VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XN7 Q HA VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XN8 Q HB VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}

* output mirror into SUM, out_l against mirror_l scales it in weak inversion
XP7 Q Q VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}
XP8 IOUT Q VDDA VDDA sky130_fd_pr__pfet_01v8 W={mirror_w} L={out_l} ad={mirror_w*0.29} as={mirror_w*0.29} pd={2*(mirror_w+0.29)} ps={2*(mirror_w+0.29)}

* wire loads
C1 D1 VSS 2f
C2 D2 VSS 2f
C3 HA VSS 2f
C4 HB VSS 2f
C5 G1 VSS 2f
C6 G2 VSS 2f
C7 Q VSS 2f
C8 S1 VSS 2f
C9 S2 VSS 2f
.ends rectifier
