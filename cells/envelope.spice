* envelope: two held poles on MIM
.subckt envelope VDD VSS SUM ENV ISOLATE ISOLATEB

* S1, two transmission gates in series
* W=2: 90 nA drops under 0.1 V at ss 1.62 V 0 C with E1 at 0.9 V
XS1N1 SUM ISOLATEB MID VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* well on VDD because VDDA floats in sleep
XS1P1 SUM ISOLATE MID VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second of the stack: cuts the leakage with SUM at 0 V in sleep
XS1N2 MID ISOLATEB E1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XS1P1
XS1P2 MID ISOLATE E1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_SUM, 10 Mohm to the foot
* res_xhigh_po at minimum width: 2.5 Mohm a unit
XRSUM1 E1 RSUM1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* R_SUM unit
XRSUM2 RSUM1 RSUM2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* R_SUM unit
XRSUM3 RSUM2 RSUM3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* R_SUM unit
XRSUM4 RSUM3 FOOT VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* foot switch, opens the only DC path from E1 in sleep
* Vgs is the full supply, so L=0.5 costs nothing against 10 Mohm
XFOOT FOOT ISOLATEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_E2, 40 Mohm from E1
* four times R_SUM with a quarter of C_E1, so ENV barely loads E1 and the two poles sit near 180 and 490 Hz
XRE21 E1 RE21 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1360
* R_E2 unit
XRE22 RE21 RE22 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1360
* R_E2 unit
XRE23 RE22 RE23 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1360
* R_E2 unit
XRE24 RE23 E2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1360

* start the operating point near the zero-input envelope
* The res_xhigh_po body is a behavioural expression, and a Newton step far off its operating point
* overflows it; with a guess here the first iterations stay in range.
.nodeset v(E1)=0.03 v(RSUM1)=0.0225 v(RSUM2)=0.015 v(RSUM3)=0.0075 v(FOOT)=0 v(E2)=0.03

* S2
* W=2: adds at most 0.6 Mohm to R_E2; E2 follows E1 in sleep, so little voltage is across it
XS2N E2 ISOLATEB ENV VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XS1P1
XS2P E2 ISOLATE ENV VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_E1, 29 units of 1.82 pF
* 30 um square, the largest unit the kit draws
XCE1_1 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_2 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_3 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_4 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_5 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_6 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_7 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_8 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_9 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_10 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_11 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_12 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_13 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_14 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_15 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_16 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_17 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_18 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_19 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_20 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_21 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_22 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_23 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_24 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_25 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_26 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_27 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_28 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E1
XCE1_29 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* C_E2, 7 units of 1.82 pF
* same unit as C_E1
XCE2_1 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E2
XCE2_2 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E2
XCE2_3 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E2
XCE2_4 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E2
XCE2_5 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E2
XCE2_6 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* unit of C_E2
XCE2_7 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* wire load
C1 MID VSS 2f
C2 FOOT VSS 3f
C3 E2 VSS 3f
.ends envelope
