* hold: held output, envelope and offset store through 600 us asleep at 100 mV

.include ../cells/logamp_channel.spice

* supplies; hold, isolate and sleep rise one 1 us clock apart, as the sequencer drives them
VDD vdd 0 {vdd}
VHO hold 0 PWL(0 0 6m 0 6.00001m {vdd})
VIS isolate 0 PWL(0 0 6.001m 0 6.00101m {vdd})
VSL sleep 0 PWL(0 0 6.002m 0 6.00201m {vdd})

* sensor: 100 mV tone behind 1 nF
VSRC src inn dc 0 sin(0 100m 1500)
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

.save v(out) v(xdut.env) v(xdut.x10.e1) v(xdut.x3.x6.cfp) v(xdut.x3.x6.cfn) v(xdut.vdda) v(xdut.vbn)
.tran 2u 6.61m 0 2u

.control
set num_threads=1
run

* sample every held node as sleep starts and 600 us later
meas tran out_start find v(out) at=6.002m
meas tran out_end find v(out) at=6.602m
meas tran env_start find v(xdut.env) at=6.002m
meas tran env_end find v(xdut.env) at=6.602m
meas tran e1_start find v(xdut.x10.e1) at=6.002m
meas tran e1_end find v(xdut.x10.e1) at=6.602m
meas tran cfp_start find v(xdut.x3.x6.cfp) at=6.002m
meas tran cfp_end find v(xdut.x3.x6.cfp) at=6.602m
meas tran cfn_start find v(xdut.x3.x6.cfn) at=6.002m
meas tran cfn_end find v(xdut.x3.x6.cfn) at=6.602m
meas tran vdda_end find v(xdut.vdda) at=6.602m
meas tran vbn_end find v(xdut.vbn) at=6.602m

* report drift and droop in mV
let drift_mv = 1000*abs(out_end - out_start)
let env_droop_mv = 1000*(env_start - env_end)
let e1_droop_mv = 1000*(e1_start - e1_end)
let cf_diff_mv = 1000*(cfp_start - cfn_start)
let cf_droop_mv = 1000*abs((cfp_end - cfn_end) - (cfp_start - cfn_start))
let cf_common_droop_mv = 500*((cfp_start + cfn_start) - (cfp_end + cfn_end))
print drift_mv env_droop_mv e1_droop_mv cf_diff_mv cf_droop_mv cf_common_droop_mv
.endc
.end
