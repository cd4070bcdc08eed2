* model steps: duty-cycled channels at steady tones, transistors or model

.include sequencer.inc
.include dut.inc

* supplies
VDD vdd 0 {vdd}

* enable high from the operating point to 1.4 ms, the handover window at 2 ms, then one frame at 3 ms
VEN enable 0 PWL(0 {vdd} 1.4m {vdd} 1.40001m 0 2m 0 2.00001m {vdd} 2.4m {vdd} 2.40001m 0
+ 3m 0 3.00001m {vdd} 3.4m {vdd} 3.40001m 0)
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensors behind 1 nF, each tone starting from zero
.param carrier_hz=1500
@CHANNELS@

.save v(vdd) v(hold) @SAVES@
* keep every step under the sequencer output delay
.tran 2u 3.95m 0 0.8u

.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]

* check that both samples fall in a hold
meas tran hold_a find v(hold) at=2.9m
meas tran hold_b find v(hold) at=3.9m
if hold_a < vmid
  echo "steps: hold is low at 2.9 ms"
  quit 1
end
if hold_b < vmid
  echo "steps: hold is low at 3.9 ms"
  quit 1
end

* write the held sample after the handover window and after one frame, per channel
echo "# amplitude_mV held_2p9ms_V held_3p9ms_V" > held.txt
@MEASURES@
.endc
.end
