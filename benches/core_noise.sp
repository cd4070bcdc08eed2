* core_noise: input-referred noise of la_core alone, 10 Hz to 10 kHz

.include ../cells/bias_ref.spice
.include ../cells/la_core.spice
.include ../cells/rectifier.spice

* supplies and control, awake
VDD vdd 0 {vdd}
VSL sleep 0 0
VSB sleepb 0 {vdd}
VIS isolate 0 0
VIB isolateb 0 {vdd}
XBIAS vdd 0 sleep sleepb vdda vbn bias_ref

* sensor behind 1 nF, the noise analysis input
VSRC src inn dc 0 ac 1
CSRC src inp 1n
XDUT vdd vdda 0 vbn inp inn isolate isolateb sleepb o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n la_core

* rectifiers on the stage inputs and on O5 as in logamp_channel, summed into a resistor
XL1 vdda 0 vbn inp inn sum rectifier pair_w=1 pair_l=1 mirror_w=1 mirror_l=2 out_l=2
XL2 vdda 0 vbn o1p o1n sum rectifier
XL3 vdda 0 vbn o2p o2n sum rectifier
XL4 vdda 0 vbn o3p o3n sum rectifier
XL5 vdda 0 vbn o4p o4n sum rectifier
XL6 vdda 0 vbn inp inn sum rectifier deg_l=2090 tail_l=2 out_l=13 pair_w=1 pair_l=1 mirror_w=1
+ mirror_l=2
XL7 vdda 0 vbn o5p o5n sum rectifier
RSUM sum 0 1meg

* start R_IN's ends near the stages' common mode
* Without the guess a Newton step at ss_cold overflows the res_xhigh_po body and voids the run.
.nodeset v(inp)=1.1 v(inn)=1.1 v(xdut.vcm)=1.1 v(xdut.bp)=1.1 v(xdut.bn)=1.1
+ v(xdut.x6_cfp)=1.15 v(xdut.x6_cfn)=1.15 v(sum)=0.1

* R_IN's res_xhigh_po body is behavioural and makes no noise in ngspice. Its thermal noise is
* added from a transfer function: a current across R_IN, against the sensor, both to O4. The
* replica gives R_IN's value at this corner, and BKELVIN the temperature.
IRN xdut.vcm xdut.bp dc 0 ac 0
XRREP rrep 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=1470
VRREP rrep 0 0.1
BKELVIN kelvin 0 V = temper + 273.15
RKELVIN kelvin 0 1meg

.control
set num_threads=1
op
let r_in = 0.1/abs(i(vrrep))
let t_k = v(kelvin)

* simulated noise, O4 referred to the sensor
* A log sweep: on a 4000-point linear one the integrated noise came out NaN at ff_hot although
* no density point was, once the seventh rectifier loaded O5.
noise v(o4p,o4n) vsrc dec 200 10 10k
setplot noise2
let vn_sim = inoise_total
setplot

* transfer of R_IN's noise current against the sensor's
ac lin 4000 10 10k
let h_in = v(o4p)-v(o4n)
alter vsrc acmag=0
alter irn acmag=1
ac lin 4000 10 10k
let h_r = v(o4p)-v(o4n)
let ratio = mag(h_r)/mag(ac2.h_in)
let density = 2*4*1.380649e-23*op1.t_k/op1.r_in*ratio*ratio
let vn_rin = sqrt(mean(density)*(10k-10))

let vn_uvrms = 1e6*sqrt(noise2.vn_sim^2 + vn_rin^2)
let vn_sim_uvrms = 1e6*noise2.vn_sim
let vn_rin_uvrms = 1e6*vn_rin
let r_in_mohm = op1.r_in/1e6
print vn_uvrms vn_sim_uvrms vn_rin_uvrms r_in_mohm
.endc
.end
