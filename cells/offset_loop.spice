* offset-cancellation loop

* A slow transconductor integrates the O5 offset onto C_F; a degenerated auxiliary pair turns the
* difference between C_F and a held reference into a current in stage 2's loads. Both C_F plates are
* cut from their drivers in sleep, so the correction survives it.
.subckt offset_loop VDD VDDA VSS VBN SENSEP SENSEN INJP INJN ISOLATE ISOLATEB

* sense pair, 3 nA a side
XM1 DA SENSEP ST VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 DB SENSEN ST VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sense tail: four long devices in series, about 6 nA
* L=18, because the ss models of W=0.42 devices longer than that have a negative Pclm and stop ngspice
XM3 ST VBN STA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 STA VBN STB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 STB VBN STC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 STC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS diodes, W/L = 5
XM7 DA DA VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 DB DB VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* copies through three long devices in series, which set the integrator's transconductance near 0.1 nS
XM9 X DA XA1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM26 XA1 DA XA2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM27 XA2 DA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 NB DB NB1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM28 NB1 DB NB2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM29 NB2 DB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS mirror for the second copy
XM11 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 X NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference for the second plate: two NMOS diodes at 0.1 uA, so the auxiliary tails keep one V_GS of headroom
XM13 RP RP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 RP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23 REF RP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 REF REF RM VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 RM RM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switches, long for leakage; PMOS wells on VDD because VDDA floats in sleep
XM15 X ISOLATEB CFP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 X ISOLATE CFP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM17 REF ISOLATEB CFN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM18 REF ISOLATE CFN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C_F, 20 pF a plate in four 5 pF units
XC1 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC2 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC3 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC4 CFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC5 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC6 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC7 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC8 CFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* auxiliary pair, degenerated so that +-0.3 V on C_F spans the whole correction
XM19 INJP CFP AS1 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 INJN CFN AS2 VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 AS1 AS2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=310
* aux half tails, 0.1 uA each; large area because their flicker noise lands straight on O2
XM21 AS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 AS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends offset_loop
