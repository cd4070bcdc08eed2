* noise: input-referred noise of the awake channel, 10 Hz to 10 kHz

.include ../cells/logamp_channel.spice

* supplies and control, awake
VDD vdd 0 {vdd}
VSL sleep 0 0
VIS isolate 0 0
VHO hold 0 0

* sensor behind 1 nF, the noise analysis input
VSRC src inn dc 0 ac 1
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* R_IN's res_xhigh_po body is behavioural and makes no noise in ngspice. Its thermal noise is
* added from a transfer function: a current across R_IN, against the sensor, both to O5. The
* replica below gives R_IN's value at this corner, and BKELVIN the temperature.
IRN xdut.x3.vcm xdut.x3.bp dc 0 ac 0
XRREP rrep 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=1470
VRREP rrep 0 0.1
BKELVIN kelvin 0 V = temper + 273.15
RKELVIN kelvin 0 1meg

.control
set num_threads=1
op
let r_in = 0.1/abs(i(vrrep))
let t_k = v(kelvin)

* simulated noise, O5 referred to the sensor
noise v(xdut.o5p,xdut.o5n) vsrc lin 4000 10 10k
setplot noise2
let vn_sim = inoise_total
setplot

* transfer of R_IN's noise current against the sensor's
ac lin 4000 10 10k
let h_in = v(xdut.o5p)-v(xdut.o5n)
alter vsrc acmag=0
alter irn acmag=1
ac lin 4000 10 10k
let h_r = v(xdut.o5p)-v(xdut.o5n)
let ratio = mag(h_r)/mag(ac2.h_in)
let density = 2*4*1.380649e-23*op1.t_k/op1.r_in*ratio*ratio
let vn_rin = sqrt(mean(density)*(10k-10))

let vn_uvrms = 1e6*sqrt(noise2.vn_sim^2 + vn_rin^2)
let vn_sim_uvrms = 1e6*noise2.vn_sim
let vn_rin_uvrms = 1e6*vn_rin
let r_in_mohm = op1.r_in/1e6
print vn_uvrms vn_sim_uvrms vn_rin_uvrms r_in_mohm

* write the input-referred density with R_IN's part for the datasheet plot
* The plot names follow the analyses above: noise1 holds the spectrum, ac3 the second ac.
setplot noise1
let vn_density = sqrt(inoise_spectrum^2 + ac3.density)
wrdata noise_density.txt vn_density
.endc
.end
