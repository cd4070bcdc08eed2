* model track-and-hold: pedestal, droop in sleep, hold capacitance, track resistance

* supply and controls: track until 20 us, then hold
VDD vdd 0 {vdd}
VSL sleep 0 0
VIS isolate 0 0
VHO hold 0 PWL(0 0 20u 0 20.003u {vdd})
XCB vdd 0 sleep isolate hold sleepb isolateb holdb control_buffer

* three input levels across the output range; each input falls to 0 V as DRIVE does in sleep
VIN1 in1 0 PWL(0 0.2 30u 0.2 35u 0)
VIN2 in2 0 PWL(0 0.45 30u 0.45 35u 0)
VIN3 in3 0 PWL(0 0.7 30u 0.7 35u 0)
XTH1 vdd 0 in1 out1 hold holdb track_hold
XTH2 vdd 0 in2 out2 hold holdb track_hold
XTH3 vdd 0 in3 out3 hold holdb track_hold
CL1 out1 0 1p
CL2 out2 0 1p
CL3 out3 0 1p

* a step while tracking, for the switch resistance
VSTEP step 0 PWL(0 0.2 5u 0.2 5.001u 0.5)
VTRK trk 0 0
XTH4 vdd 0 step out4 trk vdd track_hold
CL4 out4 0 1p

* hold capacitance, switch open, seen from OUT
VCAP cap 0 dc 0.45 ac 1
XTH5 vdd 0 cin cap vdd 0 track_hold
VCIN cin 0 0.45

.save v(out1) v(out2) v(out3) v(out4) i(vcap)

.control
set num_threads=1
ac lin 1 10k 10k
let c_hold = -imag(i(vcap))/(2*pi*10k)
print c_hold

tran 0.1u 660u 0 0.5u
meas tran track_63 when v(out4)=0.389621 rise=1
let track_tau = track_63 - 5.001u
print track_tau
let k = 1
echo "# input_V pedestal_V droop_V" > track_hold.txt
while k <= 3
  meas tran before find v(out{$&k}) at=19.9u
  meas tran after find v(out{$&k}) at=28u
  meas tran start find v(out{$&k}) at=40u
  meas tran end find v(out{$&k}) at=640u
  let pedestal = after - before
  let droop = end - start
  echo "$&before $&pedestal $&droop" >> track_hold.txt
  let k = k + 1
end
.endc
.end
