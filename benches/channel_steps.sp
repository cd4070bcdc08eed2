* channel_steps: three duty-cycled channels at 1, 10 and 100 mV

.include ../cells/logamp_channel.spice
.include $ROOT/benches/sequencer.inc

* supplies
VDD vdd 0 {vdd}

* enable high 1.4 ms from the operating point, low, then high for the handover window at 2 ms, then
* 400 us of every 1 ms frame for four frames
VEN enable 0 PWL(0 {vdd} 1.4m {vdd} 1.40001m 0 2m 0 2.00001m {vdd} 2.4m {vdd} 2.40001m 0
+ 3m 0 3.00001m {vdd} 3.4m {vdd} 3.40001m 0 4m 0 4.00001m {vdd} 4.4m {vdd} 4.40001m 0
+ 5m 0 5.00001m {vdd} 5.4m {vdd} 5.40001m 0 6m 0 6.00001m {vdd} 6.4m {vdd} 6.40001m 0)
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensors: steady tones behind 1 nF
* carrier phase at t = 0 in degrees; the tone starts from zero at its first upward crossing, so that
* the operating point leaves no DC on the 1 nF sensor
.param carrier_phase=0 carrier_hz=1500
BSRC1 src1 inn1 V = 1m*sin(2*pi*{carrier_hz}*max(time - {((360-carrier_phase)/(360*carrier_hz))*sgn(carrier_phase)}, 0))
CSRC1 src1 inp1 1n
XCH1 vdd 0 inp1 inn1 out1 sleep isolate hold logamp_channel
CL1 out1 0 1p
BSRC2 src2 inn2 V = 10m*sin(2*pi*{carrier_hz}*max(time - {((360-carrier_phase)/(360*carrier_hz))*sgn(carrier_phase)}, 0))
CSRC2 src2 inp2 1n
XCH2 vdd 0 inp2 inn2 out2 sleep isolate hold logamp_channel
CL2 out2 0 1p
BSRC3 src3 inn3 V = 100m*sin(2*pi*{carrier_hz}*max(time - {((360-carrier_phase)/(360*carrier_hz))*sgn(carrier_phase)}, 0))
CSRC3 src3 inp3 1n
XCH3 vdd 0 inp3 inn3 out3 sleep isolate hold logamp_channel
CL3 out3 0 1p

* la_core runs as its extraction, a flat netlist, so its offset loop's nets are x6_cfp and x6_cfn
.save v(vdd) v(out1) v(out2) v(out3) v(hold) v(xch2.vbn) v(xch2.env) v(xch2.x3.x6_cfp) v(xch2.x3.x6_cfn)
* keep every step under the sequencer output delay
.tran 2u 6.95m 0 0.8u

.control
set num_threads=1
run
let points = length(time)
print points
let vmid = 0.5*v(vdd)[0]

* print the state at t = 0, which must be the awake operating point
meas tran vbn_t0_v find v(xch2.vbn) at=0
meas tran cfp_t0_v find v(xch2.x3.x6_cfp) at=0
meas tran cfn_t0_v find v(xch2.x3.x6_cfn) at=0
meas tran env_t0_v find v(xch2.env) at=0

* write the last two held samples of every channel, taken late in each sleep
meas tran a1 find v(out1) at=5.9m
meas tran a2 find v(out2) at=5.9m
meas tran a3 find v(out3) at=5.9m
meas tran b1 find v(out1) at=6.9m
meas tran b2 find v(out2) at=6.9m
meas tran b3 find v(out3) at=6.9m
meas tran hold_a find v(hold) at=5.9m
meas tran hold_b find v(hold) at=6.9m
if hold_a < vmid
  echo "channel_steps: hold is low at 5.9 ms"
  quit 1
end
if hold_b < vmid
  echo "channel_steps: hold is low at 6.9 ms"
  quit 1
end
echo "# amplitude_mV  held OUT_V" > held.txt
echo 1 $&a1 >> held.txt
echo 10 $&a2 >> held.txt
echo 100 $&a3 >> held.txt
echo 1 $&b1 >> held.txt
echo 10 $&b2 >> held.txt
echo 100 $&b3 >> held.txt
.endc
.end
