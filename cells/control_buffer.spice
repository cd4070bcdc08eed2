* control_buffer: complements on VDD
.subckt control_buffer VDD VSS SLEEP ISOLATE HOLD SLEEPB ISOLATEB HOLDB

* sleep
* hvt, L=0.5: off leakage under 1 pA, still edges of about 1 ns into 50 fF
XSLEEPP SLEEPB SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=0.5: low leakage while awake
XSLEEPN SLEEPB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolate
* as XSLEEPP
XISOLATEP ISOLATEB ISOLATE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XSLEEPN
XISOLATEN ISOLATEB ISOLATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold
* as XSLEEPP
XHOLDP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XSLEEPN
XHOLDN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends control_buffer
