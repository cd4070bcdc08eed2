* surewake-logamp channel

.include control_buffer.spice
.include bias_ref.spice
.include la_core.spice
.include rectifier.spice
.include envelope.spice
.include track_hold.spice

* Successive-detection log amplifier: rectifiers at the input of every stage, at the last stage's
* output and a degenerated one at IN sum into the held envelope filter, whose buffered output OUT
* tracks while HOLD is low.
.subckt logamp_channel VDD VSS INP INN OUT SLEEP ISOLATE HOLD

* complements and bias
X1 VDD VSS SLEEP ISOLATE HOLD SLEEPB ISOLATEB HOLDB control_buffer
X2 VDD VSS SLEEP SLEEPB VDDA VBN bias_ref

* limiting chain with the offset loop
X3 VDD VDDA VSS VBN INP INN ISOLATE ISOLATEB SLEEPB O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N la_core

* rectifiers at the stage inputs and at O5
* The taps at IN keep the small first-cut devices. They count only from tens of mV, where a few mV
* of offset costs little, and their gates load the sensor.
X4 VDDA VSS VBN INP INN SUM rectifier pair_w=1 pair_l=1 mirror_w=1 mirror_l=2 out_l=2
X5 VDDA VSS VBN O1P O1N SUM rectifier
X6 VDDA VSS VBN O2P O2N SUM rectifier
X7 VDDA VSS VBN O3P O3N SUM rectifier
X8 VDDA VSS VBN O4P O4N SUM rectifier
X12 VDDA VSS VBN O5P O5N SUM rectifier
* top-end rectifier at IN, about 10 dB of degeneration
X9 VDDA VSS VBN INP INN SUM rectifier deg_l=2090 tail_l=2 out_l=13 pair_w=1 pair_l=1 mirror_w=1
+ mirror_l=2

* envelope filter and output sample
X10 VDD VDDA VSS VBN SUM ENV DRIVE SLEEPB ISOLATE ISOLATEB envelope
X11 VDD VSS DRIVE OUT HOLD HOLDB track_hold

* wire loads
C1 SUM VSS 20f
C2 VDDA VSS 50f
C3 VBN VSS 20f
C4 ENV VSS 10f
C5 DRIVE VSS 10f
.ends logamp_channel
