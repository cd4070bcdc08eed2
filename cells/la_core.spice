* limiting chain core

.include la_stage.spice
.include offset_loop.spice

* Five stages, the offset loop from O5 into stage 2's loads, the VCM replica and the input bias.
* INP and INN are cut from VCM in sleep and hold their charge on the gates and the sensor.
.subckt la_core VDD VDDA VSS VBN INP INN ISOLATE ISOLATEB SLEEPB O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N

* stage 1: four default stages in parallel, 4.5 uA and an 800 um2 pair for flicker noise
* Repeat the default tail and loads rather than scale them, so stage 1's common mode and gain
* track VCM and the other stages over corners. A scaled tail (W=14) and shortened loads drifted
* by up to 27 mV.
X1A VDDA VSS VBN INP INN O1P O1N la_stage pair_w=50
X1B VDDA VSS VBN INP INN O1P O1N la_stage pair_w=50
X1C VDDA VSS VBN INP INN O1P O1N la_stage pair_w=50
X1D VDDA VSS VBN INP INN O1P O1N la_stage pair_w=50
* stage 2: shorter R_CM because the auxiliary pair's current flows in its loads
X2 VDDA VSS VBN O1P O1N O2P O2N la_stage cm_l=330
X3 VDDA VSS VBN O2P O2N O3P O3N la_stage
X4 VDDA VSS VBN O3P O3N O4P O4N la_stage
X5 VDDA VSS VBN O4P O4N O5P O5N la_stage

* offset loop senses O5, injects at O2
X6 VDD VDDA VSS VBN O5P O5N O2P O2N ISOLATE ISOLATEB SLEEPB offset_loop

* VCM replica: one stage side at full tail current, R_CM in series with both R_L in parallel
XM1 VCM VCM VT VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=41 ps=41
XM2 VT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 VDDA VR VSS sky130_fd_pr__res_high_po W=0.35 L=417
XR2 VR VCM VSS sky130_fd_pr__res_high_po W=0.35 L=233
XR3 VR VCM VSS sky130_fd_pr__res_high_po W=0.35 L=233

* R_IN, 10 Mohm each: input high-pass near 8 Hz with the 1 nF sensor
XR4 VCM BP VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1470
XR5 VCM BN VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1470

* input hold switches, long for leakage, PMOS wells on VDD
XM3 BP ISOLATEB INP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 BP ISOLATE INP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 BN ISOLATEB INN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 BN ISOLATE INN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends la_core
