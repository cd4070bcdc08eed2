* model rectifiers: output current against differential input

* supply and bias, awake
VDD vdd 0 {vdd}
VSL sleep 0 0
VSB sleepb 0 {vdd}
XB vdd 0 sleep sleepb vdda vbn bias_ref

* differential input about the stages' common mode, which the characteriser passes in
.param vcm=@VCM@
VCM cm 0 {vcm}
VD vd 0 0
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5

* small tap at IN, matched tap and the degenerated top-end tap, into a fixed SUM level
XR0 vdda 0 vbn inp inn s0 rectifier pair_w=1 pair_l=1 mirror_w=1 mirror_l=2 out_l=2
XR1 vdda 0 vbn inp inn s1 rectifier
XR5 vdda 0 vbn inp inn s5 rectifier deg_l=2090 tail_l=2 out_l=13 pair_w=1 pair_l=1 mirror_w=1
+ mirror_l=2
VS0 s0 0 0.2
VS1 s1 0 0.2
VS5 s5 0 0.2

* matched taps at the carrier, one a sine amplitude limited as a stage limits it
* Their gate capacitance holds back each half wave at the crossings, the more so on a limited
* stage's steep edges, so their carrier-rate mean falls under their DC law. The model takes the
* matched law from these means.
BC1 c1 0 V = @LIMIT@*tanh(2m*sin(2*pi*1500*time)/@LIMIT@)
ECP1 cp1 cm c1 0 0.5
ECN1 cn1 cm c1 0 -0.5
XC1 vdda 0 vbn cp1 cn1 sc1 rectifier
VC1 sc1 0 0.2
BC2 c2 0 V = @LIMIT@*tanh(5m*sin(2*pi*1500*time)/@LIMIT@)
ECP2 cp2 cm c2 0 0.5
ECN2 cn2 cm c2 0 -0.5
XC2 vdda 0 vbn cp2 cn2 sc2 rectifier
VC2 sc2 0 0.2
BC3 c3 0 V = @LIMIT@*tanh(10m*sin(2*pi*1500*time)/@LIMIT@)
ECP3 cp3 cm c3 0 0.5
ECN3 cn3 cm c3 0 -0.5
XC3 vdda 0 vbn cp3 cn3 sc3 rectifier
VC3 sc3 0 0.2
BC4 c4 0 V = @LIMIT@*tanh(20m*sin(2*pi*1500*time)/@LIMIT@)
ECP4 cp4 cm c4 0 0.5
ECN4 cn4 cm c4 0 -0.5
XC4 vdda 0 vbn cp4 cn4 sc4 rectifier
VC4 sc4 0 0.2
BC5 c5 0 V = @LIMIT@*tanh(35m*sin(2*pi*1500*time)/@LIMIT@)
ECP5 cp5 cm c5 0 0.5
ECN5 cn5 cm c5 0 -0.5
XC5 vdda 0 vbn cp5 cn5 sc5 rectifier
VC5 sc5 0 0.2
BC6 c6 0 V = @LIMIT@*tanh(50m*sin(2*pi*1500*time)/@LIMIT@)
ECP6 cp6 cm c6 0 0.5
ECN6 cn6 cm c6 0 -0.5
XC6 vdda 0 vbn cp6 cn6 sc6 rectifier
VC6 sc6 0 0.2
BC7 c7 0 V = @LIMIT@*tanh(75m*sin(2*pi*1500*time)/@LIMIT@)
ECP7 cp7 cm c7 0 0.5
ECN7 cn7 cm c7 0 -0.5
XC7 vdda 0 vbn cp7 cn7 sc7 rectifier
VC7 sc7 0 0.2
BC8 c8 0 V = @LIMIT@*tanh(100m*sin(2*pi*1500*time)/@LIMIT@)
ECP8 cp8 cm c8 0 0.5
ECN8 cn8 cm c8 0 -0.5
XC8 vdda 0 vbn cp8 cn8 sc8 rectifier
VC8 sc8 0 0.2
BC9 c9 0 V = @LIMIT@*tanh(150m*sin(2*pi*1500*time)/@LIMIT@)
ECP9 cp9 cm c9 0 0.5
ECN9 cn9 cm c9 0 -0.5
XC9 vdda 0 vbn cp9 cn9 sc9 rectifier
VC9 sc9 0 0.2
BC10 c10 0 V = @LIMIT@*tanh(200m*sin(2*pi*1500*time)/@LIMIT@)
ECP10 cp10 cm c10 0 0.5
ECN10 cn10 cm c10 0 -0.5
XC10 vdda 0 vbn cp10 cn10 sc10 rectifier
VC10 sc10 0 0.2
BC11 c11 0 V = @LIMIT@*tanh(300m*sin(2*pi*1500*time)/@LIMIT@)
ECP11 cp11 cm c11 0 0.5
ECN11 cn11 cm c11 0 -0.5
XC11 vdda 0 vbn cp11 cn11 sc11 rectifier
VC11 sc11 0 0.2
BC12 c12 0 V = @LIMIT@*tanh(400m*sin(2*pi*1500*time)/@LIMIT@)
ECP12 cp12 cm c12 0 0.5
ECN12 cn12 cm c12 0 -0.5
XC12 vdda 0 vbn cp12 cn12 sc12 rectifier
VC12 sc12 0 0.2
BC13 c13 0 V = @LIMIT@*tanh(1*sin(2*pi*1500*time)/@LIMIT@)
ECP13 cp13 cm c13 0 0.5
ECN13 cn13 cm c13 0 -0.5
XC13 vdda 0 vbn cp13 cn13 sc13 rectifier
VC13 sc13 0 0.2
BC14 c14 0 V = @LIMIT@*tanh(3*sin(2*pi*1500*time)/@LIMIT@)
ECP14 cp14 cm c14 0 0.5
ECN14 cn14 cm c14 0 -0.5
XC14 vdda 0 vbn cp14 cn14 sc14 rectifier
VC14 sc14 0 0.2

.control
set num_threads=1
dc VD -0.4 0.4 0.002
wrdata rectifier_low.txt i(vs0) i(vs1) i(vs5)
alter VS0 dc = 0.9
alter VS1 dc = 0.9
alter VS5 dc = 0.9
dc VD -0.4 0.4 0.002
wrdata rectifier_high.txt i(vs0) i(vs1) i(vs5)

* mean over the third carrier period
tran 1u 2.0001m 1.3334m 1u
echo "# amplitude_V mean_A" > rectifier_carrier.txt
meas tran mean1 avg i(vc1) from=1.3334m to=2.0001m
echo 2e-3 $&mean1 >> rectifier_carrier.txt
meas tran mean2 avg i(vc2) from=1.3334m to=2.0001m
echo 5e-3 $&mean2 >> rectifier_carrier.txt
meas tran mean3 avg i(vc3) from=1.3334m to=2.0001m
echo 10e-3 $&mean3 >> rectifier_carrier.txt
meas tran mean4 avg i(vc4) from=1.3334m to=2.0001m
echo 20e-3 $&mean4 >> rectifier_carrier.txt
meas tran mean5 avg i(vc5) from=1.3334m to=2.0001m
echo 35e-3 $&mean5 >> rectifier_carrier.txt
meas tran mean6 avg i(vc6) from=1.3334m to=2.0001m
echo 50e-3 $&mean6 >> rectifier_carrier.txt
meas tran mean7 avg i(vc7) from=1.3334m to=2.0001m
echo 75e-3 $&mean7 >> rectifier_carrier.txt
meas tran mean8 avg i(vc8) from=1.3334m to=2.0001m
echo 100e-3 $&mean8 >> rectifier_carrier.txt
meas tran mean9 avg i(vc9) from=1.3334m to=2.0001m
echo 150e-3 $&mean9 >> rectifier_carrier.txt
meas tran mean10 avg i(vc10) from=1.3334m to=2.0001m
echo 200e-3 $&mean10 >> rectifier_carrier.txt
meas tran mean11 avg i(vc11) from=1.3334m to=2.0001m
echo 300e-3 $&mean11 >> rectifier_carrier.txt
meas tran mean12 avg i(vc12) from=1.3334m to=2.0001m
echo 400e-3 $&mean12 >> rectifier_carrier.txt
meas tran mean13 avg i(vc13) from=1.3334m to=2.0001m
echo 1 $&mean13 >> rectifier_carrier.txt
meas tran mean14 avg i(vc14) from=1.3334m to=2.0001m
echo 3 $&mean14 >> rectifier_carrier.txt
.endc
.end
