* track_hold: S_TH and C_H
.subckt track_hold VDD VSS IN OUT HOLD HOLDB

* S_TH
* L=0.5: leakage at ff 70 C stays at a few pA, and 1.1 Mohm at ss 1.62 V 0 C gives a track time constant near 3 us
XSWN IN HOLDB OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* well on VDD because VDDA floats in sleep; same size as XSWN so the injected charges cancel
XSWP IN HOLD OUT VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_H, 2 pF in two units
* 22.2 um square: 1.0 pF each
XCH1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* second unit of C_H
XCH2 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends track_hold
