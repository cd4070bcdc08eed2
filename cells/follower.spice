* follower: unity-gain buffer for the held envelope nodes
.subckt follower_ota VDDA VSS VBN INP INN OUT

* bias copy
* three L=18 units in series: about 9 nA at tt 27 C
XB1 PB VBN B1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit of the bias stack
XB2 B1 VBN B2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit of the bias stack
XB3 B2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one unit against the four of the tail; L=1 keeps the gate area on PB small
XD PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, four units of XD: about 36 nA
* unit of the tail, same size as XD so the ratio is exact
XT1 TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the tail
XT2 TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the tail
XT3 TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the tail
XT4 TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 50 fF from PB to VSS, so PB stays low while VDDA rises on wake
* The tail then starts well above its current, which roughly halves the settling time on wake at ss.
* Without it the gate capacitance lifts PB to VDDA, and the 7 nA bias needs 2 us to pull it down.
XCPB PB VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* input pair
* lvt with the well on VDDA: the body effect lifts TAIL at low inputs, so XM1 stays saturated at
* 0.15 V, and at 0.8 V the tail keeps 0.2 V at ss 1.62 V 0 C. L=8 because the drain of XM1 swings
* with the input, and its DIBL sets most of the gain error. W=4 for an offset of about 2.7 mV rms.
XM1 D1 INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as XM1; no wider, because its gate is OUT, which VDDA drags up through it on wake
XM2 OUT INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* L=8 for output resistance down to 0.15 V; W=2 matches the pair, and no more keeps D1 quick
* to charge on wake
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XM3
XM4 OUT D1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
C1 PB VSS 2f
C2 TAIL VSS 3f
C3 D1 VSS 2f
C4 OUT VSS 3f
C5 B1 VSS 1f
C6 B2 VSS 1f
.ends follower_ota

* close the loop
* The amplifier is a cell of its own so that a testbench can break the loop at INN.
.subckt follower VDDA VSS VBN IN OUT
X1 VDDA VSS VBN IN OUT OUT follower_ota
.ends follower
