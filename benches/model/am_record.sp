* model am record: duty-cycled channel under an AM stimulus, whole record for the envelope fit

.include sequencer.inc
.include dut.inc

* supplies
VDD vdd 0 {vdd}

* enable 400 us of every 1 ms frame
VEN enable 0 PWL(@ENABLE@)
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensor: envelope 50.5 mV (1 + 0.9802 sin) from 1 to 100 mV, starting at 1 mV
* carrier phase at t = 0 in degrees; the tone starts from zero at its first upward crossing, so that
* the operating point leaves no DC on the 1 nF sensor
.param carrier_phase=@PHASE@ carrier_hz=@CARRIER@ am_hz=@MODULATION@
BSRC src inn V = 50.5m*(1 + 0.980198*sin(2*pi*{am_hz}*time - pi/2))*sin(2*pi*{carrier_hz}*max(time - {((360-carrier_phase)/(360*carrier_hz))*sgn(carrier_phase)}, 0))
CSRC src inp 1n
.csparam phase_deg={carrier_phase} frequency_hz={carrier_hz}
XCH vdd 0 inp inn out sleep isolate hold dut
CLOAD out 0 1p

.save v(isolate) v(hold) v(out)
* keep every step under the sequencer output delay
.tran 2u @STOP@ 0 0.8u

.control
set num_threads=1
run

* write the carrier for the fit and the record on a 2 us grid
echo "carrier_phase = $&phase_deg" > carrier.txt
echo "carrier_hz = $&frequency_hz" >> carrier.txt
linearize v(isolate) v(hold) v(out)
wrdata am.txt v(isolate) v(hold) v(out)
.endc
.end
