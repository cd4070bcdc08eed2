* hold: held output, envelope and offset store through a sleep at 100 mV

.include ../cells/logamp_channel.spice

* supplies and controls as the sequencer drives them around one sleep
* Hold, isolate and sleep rise one 1 us clock apart as the window ends at 2.5 ms. The next enable
* comes 649 us later: sleep falls after the synchroniser, and the window opens 16 settle clocks
* after that, so OUT holds for 668 us in all.
VDD vdd 0 {vdd}
VHO hold 0 PWL(0 0 2.5m 0 2.50001m {vdd} 3.168m {vdd} 3.16801m 0)
VIS isolate 0 PWL(0 0 2.501m 0 2.50101m {vdd} 3.168m {vdd} 3.16801m 0)
VSL sleep 0 PWL(0 0 2.502m 0 2.50201m {vdd} 3.152m {vdd} 3.15201m 0)

* sensor: 100 mV tone behind 1 nF
VSRC src inn dc 0 sin(0 100m 1500)
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* operating-point guesses for the envelope filter
.include envelope_start.inc

* la_core runs as its extraction, a flat netlist, so its offset loop's nets are x6_cfp and x6_cfn
.save v(out) v(xdut.x10.e1) v(xdut.x10.e2) v(xdut.x10.e3) v(xdut.x10.e4) v(xdut.x10.e5)
+ v(xdut.x10.e6) v(xdut.x10.e7) v(xdut.x10.e8) v(xdut.x10.e9) v(xdut.env) v(xdut.x3.x6_cfp) v(xdut.x3.x6_cfn) v(xdut.vdda)
+ v(xdut.vbn)
.tran 2u 3.172m 0 2u

.control
set num_threads=1
run

* sample OUT and C_F as sleep starts and 600 us later
meas tran out_start find v(out) at=2.502m
meas tran out_end find v(out) at=3.102m
meas tran out_held find v(out) at=2.50001m
meas tran out_release find v(out) at=3.1679m
meas tran cfp_start find v(xdut.x3.x6_cfp) at=2.502m
meas tran cfp_end find v(xdut.x3.x6_cfp) at=3.102m
meas tran cfn_start find v(xdut.x3.x6_cfn) at=2.502m
meas tran cfn_end find v(xdut.x3.x6_cfn) at=3.102m

* read C_F also connected, before isolate rises and 3 us after the window reconnects it
meas tran cfp_before find v(xdut.x3.x6_cfp) at=2.5005m
meas tran cfn_before find v(xdut.x3.x6_cfn) at=2.5005m
meas tran cfp_after find v(xdut.x3.x6_cfp) at=3.171m
meas tran cfn_after find v(xdut.x3.x6_cfn) at=3.171m
meas tran vdda_end find v(xdut.vdda) at=3.102m
meas tran vbn_end find v(xdut.vbn) at=3.102m

* report drift and droop in mV, OUT over 600 us asleep and over the whole 668 us hold
let drift_mv = 1000*abs(out_end - out_start)
let drift_hold_mv = 1000*abs(out_release - out_held)
let cf_diff_mv = 1000*(cfp_start - cfn_start)
let cf_droop_mv = 1000*abs((cfp_end - cfn_end) - (cfp_start - cfn_start))
let cf_common_droop_mv = 500*((cfp_start + cfn_start) - (cfp_end + cfn_end))
let cf_reconnected_mv = 1000*abs((cfp_after - cfn_after) - (cfp_before - cfn_before))
print drift_mv drift_hold_mv cf_diff_mv cf_droop_mv cf_common_droop_mv cf_reconnected_mv vdda_end

* droop of every held envelope node across the sleep, and the largest
* Each node is read isolated and awake on both sides, 0.5 us after isolate rises and 1 us before the
* window reconnects it. While VDDA is down, the follower's input gate capacitance pulls each node
* about 10 mV low, and that charge comes back with VDDA, so a reading taken asleep is no droop.
let droop_max_mv = 0
foreach node e1 e2 e3 e4 e5 e6 e7 e8 e9
  meas tran node_start find v(xdut.x10.$node) at=2.5015m
  meas tran node_end find v(xdut.x10.$node) at=3.167m
  let droop_mv_$node = 1000*(node_start - node_end)
  print droop_mv_$node
  if abs(node_start - node_end) > droop_max_mv/1000
    let droop_max_mv = 1000*abs(node_start - node_end)
  end
end
meas tran env_start find v(xdut.env) at=2.5015m
meas tran env_end find v(xdut.env) at=3.167m
let droop_mv_env = 1000*(env_start - env_end)
if abs(droop_mv_env) > droop_max_mv
  let droop_max_mv = abs(droop_mv_env)
end
print droop_mv_env droop_max_mv
.endc
.end
