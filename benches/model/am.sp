* model am: duty-cycled channel under an AM stimulus, transistors or model

.include sequencer.inc
.include dut.inc

* supplies
VDD vdd 0 {vdd}

* enable 400 us of every 1 ms frame
VEN enable 0 PWL(@ENABLE@)
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensor: envelope 50.5 mV (1 + 0.9802 sin) from 1 to 100 mV, starting at 1 mV
.param carrier_phase=0 carrier_hz=1500 am_hz=200
BSRC src inn V = 50.5m*(1 + 0.980198*sin(2*pi*{am_hz}*time - pi/2))*sin(2*pi*{carrier_hz}*max(time - {((360-carrier_phase)/(360*carrier_hz))*sgn(carrier_phase)}, 0))
CSRC src inp 1n
XCH vdd 0 inp inn out sleep isolate hold dut
CLOAD out 0 1p

.save v(vdd) v(out) v(hold)
* keep every step under the sequencer output delay
.tran 2u @STOP@ 0 0.8u

.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]

* write OUT late in every frame's hold
echo "# time_s held_V" > held_am.txt
let frame = 1
while frame < @FRAMES@
  let at = frame*1m + 0.95m
  meas tran held find v(out) at=$&at
  meas tran holding find v(hold) at=$&at
  if holding < vmid
    echo "am: hold is low at frame $&frame"
    quit 1
  end
  echo "$&at $&held" >> held_am.txt
  let frame = frame + 1
end
.endc
.end
