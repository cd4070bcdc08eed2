* model front end: stage law, rectifier taps in place, loop corner

* supply and bias, awake and connected
VDD vdd 0 {vdd}
VSL sleep 0 0
VIS isolate 0 0
VHO hold 0 0
XCB vdd 0 sleep isolate hold sleepb isolateb holdb control_buffer
XB vdd 0 sleep sleepb vdda vbn bias_ref

* sensor behind 1 nF, a 300 mV tone that drives every stage through its whole law
BSRC src sx V = 0.3*sin(2*pi*1500*time)
VAC sx inn dc 0 ac 1
CSRC src inp 1n
XC vdd vdda 0 vbn inp inn isolate isolateb sleepb o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n la_core

* rectifier loads on every tap, into a fixed SUM level
XR0 vdda 0 vbn inp inn s0 rectifier pair_w=1 pair_l=1 mirror_w=1 mirror_l=2 out_l=2
XR1 vdda 0 vbn o1p o1n s1 rectifier
XR2 vdda 0 vbn o2p o2n s2 rectifier
XR3 vdda 0 vbn o3p o3n s3 rectifier
XR4 vdda 0 vbn o4p o4n s4 rectifier
XR5 vdda 0 vbn inp inn s5 rectifier deg_l=2090 tail_l=2 out_l=13 pair_w=1 pair_l=1 mirror_w=1
+ mirror_l=2
XR6 vdda 0 vbn o5p o5n s6 rectifier
VS0 s0 0 0.5
VS1 s1 0 0.5
VS2 s2 0 0.5
VS3 s3 0 0.5
VS4 s4 0 0.5
VS5 s5 0 0.5
VS6 s6 0 0.5

.save v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(xc.vcm)

.control
set num_threads=1

* common mode of the stages, which is also every rectifier's input level
op
let vcm_v = v(xc.vcm)
print vcm_v

* high-pass corner of the chain from the offset loop, 3 dB under its gain at the carrier
ac dec 40 0.01 100k
let chain = abs((v(o4p) - v(o4n))/(v(inp) - v(inn)))
meas ac chain_carrier find chain at=1500
let chain_corner = chain_carrier/sqrt(2)
meas ac loop_hz when chain=chain_corner rise=1
print loop_hz

* stage law over two carrier periods after the tone has settled
tran 0.5u 2m 1m 0.5u
linearize v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n)
wrdata front.txt v(inp,inn) v(o1p,o1n) v(o2p,o2n) v(o3p,o3n) v(o4p,o4n) v(o5p,o5n)
.endc
.end
