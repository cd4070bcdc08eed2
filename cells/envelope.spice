* envelope: ten held RC sections with unity-gain followers

* The rectifier sum charges E1 through S1; each later node is driven from the one before by a
* follower, a switch and its resistor, so the sections do not load each other and the poles sit
* together. ENV's own follower drives S_TH through DRIVE, so OUT's hold droop never reaches a held
* node. In sleep every path into a held node is cut.
.subckt envelope VDD VDDA VSS VBN SUM ENV DRIVE SLEEPB ISOLATE ISOLATEB

* S1, two transmission gates in series
* W=2: 90 nA drops under 0.1 V at ss 1.62 V 0 C with E1 at 0.9 V
XS1N1 SUM ISOLATEB MID VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* well on VDD because VDDA floats in sleep
XS1P1 SUM ISOLATE MID VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second of the stack: cuts the leakage with SUM at 0 V in sleep
XS1N2 MID ISOLATEB E1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XS1P1
XS1P2 MID ISOLATE E1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_SUM, 8.57 Mohm to the foot: sets the slope
* Six sevenths of the first cut's 10 Mohm, because the tap on O5 adds a seventh saturated rectifier
* and E1 must stay at the first cut's level under the followers' top at every corner.
* res_xhigh_po at minimum width: 2.14 Mohm a unit
XRSUM1 E1 RSUM1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* R_SUM unit
XRSUM2 RSUM1 RSUM2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* R_SUM unit
XRSUM3 RSUM2 RSUM3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* R_SUM unit
XRSUM4 RSUM3 FOOT VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* foot switch, opens the only DC path from E1 in sleep
* Vgs is the full supply, so L=0.5 costs nothing against R_SUM
XFOOT FOOT ISOLATEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy load for the rectifier sum while isolated and awake
* Without it SUM charges to VDDA during settle and dumps about 50 fC onto E1 as the window opens
* (7 mV at tt). The dummy matches R_SUM, so SUM waits near E1's level instead. SLEEPB opens it in
* sleep, so that SUM is not held at VSS with all of E1 across the open S1.
XSD SUM ISOLATE SDS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second of the series pair, on only while awake
XSD2 SDS SLEEPB SD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_DUMMY unit, as R_SUM
XRD1 SD RD1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* R_DUMMY unit
XRD2 RD1 RD2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* R_DUMMY unit
XRD3 RD2 RD3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5
* R_DUMMY unit
XRD4 RD3 VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=291.5

* C_E1, four units of 2.0 pF
* 31.1 um squares, seven sixths of the other sections' units: R_SUM times 7.9 pF keeps the first
* pole near 2.33 kHz at tt, and each later section, with the follower's output resistance, sits
* near 2.25 kHz
XCE1_1 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=31.1 L=31.1
* unit of C_E1
XCE1_2 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=31.1 L=31.1
* unit of C_E1
XCE1_3 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=31.1 L=31.1
* unit of C_E1
XCE1_4 E1 VSS sky130_fd_pr__cap_mim_m3_1 W=31.1 L=31.1

* section 2
XF1 VDDA VSS VBN E1 F1 follower
* two gates in series: in sleep the follower output falls with VDDA while the node holds
XS2N1 F1 ISOLATEB M2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2P1 F1 ISOLATE M2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N2 M2 ISOLATEB G2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2P2 M2 ISOLATE G2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E2, 7.5 Mohm: the follower's 1/gm of about 2.5 Mohm brings the section to 10 Mohm
XR2_1 G2 R2_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR2_2 R2_1 R2_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR2_3 R2_2 E2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E2, four units of 1.7 pF
XCE2_1 E2 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E2
XCE2_2 E2 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E2
XCE2_3 E2 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E2
XCE2_4 E2 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 3
XF2 VDDA VSS VBN E2 F2 follower
* switch as section 2
XS3N1 F2 ISOLATEB M3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3P1 F2 ISOLATE M3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3N2 M3 ISOLATEB G3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3P2 M3 ISOLATE G3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E3, as R_E2
XR3_1 G3 R3_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR3_2 R3_1 R3_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR3_3 R3_2 E3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E3, four units of 1.7 pF
XCE3_1 E3 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E3
XCE3_2 E3 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E3
XCE3_3 E3 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E3
XCE3_4 E3 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 4
XF3 VDDA VSS VBN E3 F3 follower
* switch as section 2
XS4N1 F3 ISOLATEB M4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4P1 F3 ISOLATE M4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N2 M4 ISOLATEB G4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4P2 M4 ISOLATE G4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E4, as R_E2
XR4_1 G4 R4_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR4_2 R4_1 R4_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR4_3 R4_2 E4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E4, four units of 1.7 pF
XCE4_1 E4 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E4
XCE4_2 E4 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E4
XCE4_3 E4 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E4
XCE4_4 E4 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 5
XF4 VDDA VSS VBN E4 F4 follower
* switch as section 2
XS5N1 F4 ISOLATEB M5 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5P1 F4 ISOLATE M5 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5N2 M5 ISOLATEB G5 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5P2 M5 ISOLATE G5 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E5, as R_E2
XR5_1 G5 R5_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR5_2 R5_1 R5_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR5_3 R5_2 E5 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E5, four units of 1.7 pF
XCE5_1 E5 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E5
XCE5_2 E5 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E5
XCE5_3 E5 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E5
XCE5_4 E5 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 6
XF5 VDDA VSS VBN E5 F5 follower
* switch as section 2
XS6N1 F5 ISOLATEB M6 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6P1 F5 ISOLATE M6 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6N2 M6 ISOLATEB G6 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6P2 M6 ISOLATE G6 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E6, as R_E2
XR6_1 G6 R6_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR6_2 R6_1 R6_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR6_3 R6_2 E6 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E6, four units of 1.7 pF
XCE6_1 E6 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E6
XCE6_2 E6 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E6
XCE6_3 E6 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E6
XCE6_4 E6 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 7
XF6 VDDA VSS VBN E6 F6 follower
* switch as section 2
XS7N1 F6 ISOLATEB M7 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7P1 F6 ISOLATE M7 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7N2 M7 ISOLATEB G7 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7P2 M7 ISOLATE G7 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E7, as R_E2
XR7_1 G7 R7_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR7_2 R7_1 R7_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR7_3 R7_2 E7 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E7, four units of 1.7 pF
XCE7_1 E7 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E7
XCE7_2 E7 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E7
XCE7_3 E7 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E7
XCE7_4 E7 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 8
XF7 VDDA VSS VBN E7 F7 follower
* switch as section 2
XS8N1 F7 ISOLATEB M8 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8P1 F7 ISOLATE M8 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8N2 M8 ISOLATEB G8 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8P2 M8 ISOLATE G8 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E8, as R_E2
XR8_1 G8 R8_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR8_2 R8_1 R8_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR8_3 R8_2 E8 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E8, four units of 1.7 pF
XCE8_1 E8 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E8
XCE8_2 E8 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E8
XCE8_3 E8 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E8
XCE8_4 E8 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 9
XF8 VDDA VSS VBN E8 F8 follower
* switch as section 2
XS9N1 F8 ISOLATEB M9 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9P1 F8 ISOLATE M9 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9N2 M9 ISOLATEB G9 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS9P2 M9 ISOLATE G9 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E9, as R_E2
XR9_1 G9 R9_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR9_2 R9_1 R9_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR9_3 R9_2 E9 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_E9, four units of 1.7 pF
XCE9_1 E9 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E9
XCE9_2 E9 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E9
XCE9_3 E9 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_E9
XCE9_4 E9 VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* section 10
XF9 VDDA VSS VBN E9 F9 follower
* switch as section 2
XS10N1 F9 ISOLATEB M10 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10P1 F9 ISOLATE M10 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10N2 M10 ISOLATEB G10 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS10P2 M10 ISOLATE G10 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_E10, as R_E2
XR10_1 G10 R10_1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR10_2 R10_1 R10_2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR10_3 R10_2 ENV VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
* C_ENV, four units of 1.7 pF
XCENV_1 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_ENV
XCENV_2 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_ENV
XCENV_3 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8
* unit of C_ENV
XCENV_4 ENV VSS sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8

* output follower, drives S_TH
XF10 VDDA VSS VBN ENV DRIVE follower

* wire loads
C1 MID VSS 2f
C2 FOOT VSS 3f
C3 SD VSS 3f
C22 SDS VSS 1f
C4 M2 VSS 2f
C5 G2 VSS 3f
C6 M3 VSS 2f
C7 G3 VSS 3f
C8 M4 VSS 2f
C9 G4 VSS 3f
C10 M5 VSS 2f
C11 G5 VSS 3f
C12 M6 VSS 2f
C13 G6 VSS 3f
C14 M7 VSS 2f
C15 G7 VSS 3f
C16 M8 VSS 2f
C17 G8 VSS 3f
C18 M9 VSS 2f
C19 G9 VSS 3f
C20 M10 VSS 2f
C21 G10 VSS 3f
.ends envelope
