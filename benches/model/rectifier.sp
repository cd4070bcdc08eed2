* model rectifiers: output current against differential input

* supply and bias, awake
VDD vdd 0 {vdd}
VSL sleep 0 0
VSB sleepb 0 {vdd}
XB vdd 0 sleep sleepb vdda vbn bias_ref

* differential input about the stages' common mode, which the characteriser passes in
.param vcm=@VCM@
VCM cm 0 {vcm}
VD vd 0 0
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5

* plain tap and the degenerated top-end tap, into a fixed SUM level
XR0 vdda 0 vbn inp inn s0 rectifier
XR5 vdda 0 vbn inp inn s5 rectifier deg_l=2090 tail_l=2 out_l=13
VS0 s0 0 0.2
VS5 s5 0 0.2

.control
set num_threads=1
dc VD -0.4 0.4 0.002
wrdata rectifier_low.txt i(vs0) i(vs5)
alter VS0 dc = 0.9
alter VS5 dc = 0.9
dc VD -0.4 0.4 0.002
wrdata rectifier_high.txt i(vs0) i(vs5)
.endc
.end
