* supply: channel current awake, then asleep

.include ../cells/logamp_channel.spice

* supplies; controls step to asleep at 300 us with 10 ns edges, hold first as the sequencer does
VDD vdd 0 {vdd}
VHO hold 0 PWL(0 0 300u 0 300.01u {vdd})
VIS isolate 0 PWL(0 0 301u 0 301.01u {vdd})
VSL sleep 0 PWL(0 0 302u 0 302.01u {vdd})

* sensor: 10 mV tone behind 1 nF
VSRC src inn dc 0 sin(0 10m 1500)
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* Without these guesses a Newton step at ss_cold overflows the res_xhigh_po body and voids the run.
.include envelope_start.inc

.save i(vdd) v(out) v(xdut.vdda)
.tran 1u 1.5m 0 2u

.control
set num_threads=1
run

* Take the awake mean over whole carrier periods before sleep, and the sleep mean once VDDA has
* collapsed, because the gated rail's charge drains through the headers for a few hundred us.
meas tran active_mean avg i(vdd) from=33.33u to=300u
meas tran sleep_mean avg i(vdd) from=1.0m to=1.5m
meas tran vdda_asleep_v find v(xdut.vdda) at=1.5m

* report magnitudes drawn from VDD
let active_ua = -1e6*active_mean
let sleep_na = -1e9*sleep_mean
print active_ua sleep_na
.endc
.end
