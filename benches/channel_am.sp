* channel_am: duty-cycled channel under the 200 Hz AM stimulus, 1 to 100 mV

.include ../cells/logamp_channel.spice
.include $ROOT/benches/sequencer.inc

* supplies
VDD vdd 0 {vdd}

* enable 400 us of every 1 ms frame, fourteen frames
VEN enable 0 PWL(0 {vdd} 0.4m {vdd} 0.40001m 0 1m 0 1.00001m {vdd}
+ 1.4m {vdd} 1.40001m 0 2m 0 2.00001m {vdd} 2.4m {vdd} 2.40001m 0 3m 0 3.00001m {vdd}
+ 3.4m {vdd} 3.40001m 0 4m 0 4.00001m {vdd} 4.4m {vdd} 4.40001m 0 5m 0 5.00001m {vdd}
+ 5.4m {vdd} 5.40001m 0 6m 0 6.00001m {vdd} 6.4m {vdd} 6.40001m 0 7m 0 7.00001m {vdd}
+ 7.4m {vdd} 7.40001m 0 8m 0 8.00001m {vdd} 8.4m {vdd} 8.40001m 0 9m 0 9.00001m {vdd}
+ 9.4m {vdd} 9.40001m 0 10m 0 10.00001m {vdd} 10.4m {vdd} 10.40001m 0 11m 0 11.00001m {vdd}
+ 11.4m {vdd} 11.40001m 0 12m 0 12.00001m {vdd} 12.4m {vdd} 12.40001m 0 13m 0 13.00001m {vdd}
+ 13.4m {vdd} 13.40001m 0)
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensor: 1.5 kHz carrier by default, envelope 50.5 mV (1 + 0.9802 sin) from 1 to 100 mV, starting at 1 mV
* carrier phase at t = 0 in degrees; the tone starts from zero at its first upward crossing, so that
* the operating point leaves no DC on the 1 nF sensor
.param carrier_phase=0 carrier_hz=1500
BSRC src inn V = 50.5m*(1 + 0.980198*sin(2*pi*200*time - pi/2))*sin(2*pi*{carrier_hz}*max(time - {((360-carrier_phase)/(360*carrier_hz))*sgn(carrier_phase)}, 0))
CSRC src inp 1n
.csparam phase_deg={carrier_phase} frequency_hz={carrier_hz}
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* operating-point guesses for the envelope filter
.include envelope_start.inc

* la_core runs as its extraction, a flat netlist, so its offset loop's nets are x6_cfp and x6_cfn
.save v(out) v(isolate) v(hold) v(xdut.vbn) v(xdut.env) v(xdut.x3.x6_cfp) v(xdut.x3.x6_cfn)
* keep every step under the sequencer output delay
.tran 2u 14.1m 0 0.8u

.control
set num_threads=1
run
let points = length(time)
print points

* print the state at t = 0, which must be the awake operating point
meas tran vbn_t0_v find v(xdut.vbn) at=0
meas tran cfp_t0_v find v(xdut.x3.x6_cfp) at=0
meas tran cfn_t0_v find v(xdut.x3.x6_cfn) at=0
meas tran env_t0_v find v(xdut.env) at=0

* write the carrier for the fit and the record on a 2 us grid
echo "carrier_phase = $&phase_deg" > carrier.txt
echo "carrier_hz = $&frequency_hz" >> carrier.txt
linearize v(isolate) v(hold) v(out)
wrdata am.txt v(isolate) v(hold) v(out)
.endc
.end
