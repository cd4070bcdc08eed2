* model envelope filter: R_SUM, follower law and span, section poles

.include @ROOT@/cells/envelope.spice

* supply and bias, awake and connected
VDD vdd 0 {vdd}
VSL sleep 0 0
VSB sleepb 0 {vdd}
VIS isolate 0 0
VIB isolateb 0 {vdd}
VHO hold 0 0
VHB holdb 0 {vdd}
XB vdd 0 sleep sleepb vdda vbn bias_ref

* rectifier sum as a current, with the track-and-hold and the stimulator load on DRIVE
ISUM 0 sum dc 44n ac 1
XENV vdd vdda 0 vbn sum env drive sleepb isolate isolateb envelope
XTH vdd 0 drive out hold holdb track_hold
CLOAD out 0 1p

.save v(sum) v(xenv.e1) v(xenv.e2) v(xenv.e3) v(xenv.e4) v(xenv.e5) v(xenv.e6) v(xenv.e7) v(xenv.e8)
.save v(xenv.e9) v(env) v(drive)

.control
set num_threads=1

* static law from no input to beyond the 100 mV level
dc ISUM 0 160n 2n
wrdata envelope_dc.txt v(xenv.e1) v(xenv.e2) v(xenv.e3) v(xenv.e4) v(xenv.e5) v(xenv.e6) v(xenv.e7) v(xenv.e8) v(xenv.e9) v(env) v(drive)

* pole of each section, 3 dB down from its transfer at 10 Hz
op
ac dec 50 10 100k
let gain1 = v(xenv.e1)
let gain2 = v(xenv.e2)/v(xenv.e1)
let gain3 = v(xenv.e3)/v(xenv.e2)
let gain4 = v(xenv.e4)/v(xenv.e3)
let gain5 = v(xenv.e5)/v(xenv.e4)
let gain6 = v(xenv.e6)/v(xenv.e5)
let gain7 = v(xenv.e7)/v(xenv.e6)
let gain8 = v(xenv.e8)/v(xenv.e7)
let gain9 = v(xenv.e9)/v(xenv.e8)
let gain10 = v(env)/v(xenv.e9)
echo "# section pole_hz" > envelope_poles.txt
let k = 1
while k <= 10
  let ratio = db(gain{$&k})
  meas ac ratio_low find ratio at=10
  let corner = ratio_low - 3.0103
  meas ac pole when ratio=$&corner fall=1
  echo "$&k $&pole" >> envelope_poles.txt
  let k = k + 1
end
.endc
.end
