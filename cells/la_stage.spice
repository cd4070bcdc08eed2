* limiting stage

* Resistor-loaded NMOS pair in weak inversion. The gain is gm*R_L = I_T*R_L/(2 n V_T), and both
* R_L and the reference's R_ref are res_high_po, so it holds over process and temperature.
* Parameters scale the stage: tail width (VBN mirror, L=4), pair size, load length and R_CM length.
.subckt la_stage VDDA VSS VBN INP INN OUTP OUTN tail_w=4 pair_w=20 pair_l=4 load_l=236 cm_l=417

* pair, OUTP on the INN side so the stage does not invert
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 W={pair_w} L={pair_l} ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)}

* tail: L=4 as the VBN diode, width sets the current
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W={tail_w} L=4 ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}

* loads: R_L sets the gain, R_CM drops the common mode to VDDA - 0.6 V
XR1 OUTN CM VSS sky130_fd_pr__res_high_po W=0.35 L={load_l}
XR2 OUTP CM VSS sky130_fd_pr__res_high_po W=0.35 L={load_l}
XR3 CM VDDA VSS sky130_fd_pr__res_high_po W=0.35 L={cm_l}
.ends la_stage
