* envelope: followers' loop gain, input range and wake, and the poles of the held sections

.include ../cells/bias_ref.spice
.include ../cells/track_hold.spice
.include ../cells/envelope.spice

* next section: switch, 7.5 Mohm and a 7.6 pF held node, as the envelope filter draws it
.subckt section_load VDD VSS IN NODE ISOLATE ISOLATEB
XSN IN ISOLATEB SW VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP IN ISOLATE SW VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 SW R1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XR3 R2 NODE VSS sky130_fd_pr__res_xhigh_po W=0.35 L=340
XC1 NODE VSS sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XC2 NODE VSS sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XC3 NODE VSS sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
XC4 NODE VSS sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
.ends section_load

* supply and controls, awake and tracking
VDD vdd 0 {vdd}
VSL sleep 0 0
VSB sleepb 0 {vdd}
VIS isolate 0 0
VIB isolateb 0 {vdd}
VHO hold 0 0
VHB holdb 0 {vdd}

* held inputs at the ends of the range
VLOW low 0 0.15
VHIGH high 0 0.8

* loop gain
* Each loop is broken at INN of the amplifier. INN is a gate, so the returned voltage is the loop
* gain, and the inductor closes the loop at DC, so the operating point is the settled one. Every
* follower has a reference of its own, so that no test source reaches another through VBN.
XBSECL vdd 0 sleep sleepb vddasecl vbnsecl bias_ref
XSECL vddasecl 0 vbnsecl low fbsecl outsecl follower_ota
LSECL outsecl fbsecl 1e12
CSECL fbsecl tsecl 1
VSECL tsecl 0 dc 0 ac 1
XLDSECL vdd 0 outsecl nsecl isolate isolateb section_load

XBSECH vdd 0 sleep sleepb vddasech vbnsech bias_ref
XSECH vddasech 0 vbnsech high fbsech outsech follower_ota
LSECH outsech fbsech 1e12
CSECH fbsech tsech 1
VSECH tsech 0 dc 0 ac 1
XLDSECH vdd 0 outsech nsech isolate isolateb section_load

XBHOLDL vdd 0 sleep sleepb vddaholdl vbnholdl bias_ref
XHOLDL vddaholdl 0 vbnholdl low fbholdl outholdl follower_ota
LHOLDL outholdl fbholdl 1e12
CHOLDL fbholdl tholdl 1
VHOLDL tholdl 0 dc 0 ac 1
XTHL vdd 0 outholdl shl hold holdb track_hold
CLDL shl 0 1p

XBHOLDH vdd 0 sleep sleepb vddaholdh vbnholdh bias_ref
XHOLDH vddaholdh 0 vbnholdh high fbholdh outholdh follower_ota
LHOLDH outholdh fbholdh 1e12
CHOLDH fbholdh tholdh 1
VHOLDH tholdh 0 dc 0 ac 1
XTHH vdd 0 outholdh shh hold holdb track_hold
CLDH shh 0 1p

* start the res_xhigh_po chains at their held level
* A Newton step far from the operating point overflows their behavioural body and can settle on
* hundreds of volts.
.nodeset v(xldsecl.sw)=0.15 v(xldsecl.r1)=0.15 v(xldsecl.r2)=0.15 v(nsecl)=0.15
.nodeset v(xldsech.sw)=0.8 v(xldsech.r1)=0.8 v(xldsech.r2)=0.8 v(nsech)=0.8

* input range and output resistance, closed loop and unloaded
VSWEEP swp 0 0.5
XBDC vdd 0 sleep sleepb vddadc vbndc bias_ref
VIDD vddadc vddafol 0
XDC vddafol 0 vbndc swp outdc follower
IZOUT 0 outdc dc 0 ac 1

* wake
* A second reference sleeps until 1 us. The resistor stands for the rest of the channel on VDDA, so
* that VDDA collapses in sleep. Each output sees its open switch to a held node at its input level.
VWSL wsleep 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
VWSB wsleepb 0 PWL(0 0 1u 0 1.005u {vdd})
XWBIAS vdd 0 wsleep wsleepb wvdda wvbn bias_ref
RWREST wvdda 0 900k
CWREST wvdda 0 2p
XWL wvdda 0 wvbn low outwl follower
XWLN outwl 0 low 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP outwl vdd low vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWH wvdda 0 wvbn high outwh follower
XWHN outwh 0 high 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWHP outwh vdd high vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* whole filter from the rectifier sum to OUT
* 44 nA puts E1 where a 10 mV tone puts it at tt.
XBENV vdd 0 sleep sleepb vddaenv vbnenv bias_ref
ISUM 0 sum dc 44n ac 1
XENV vdd vddaenv 0 vbnenv sum env drive sleepb isolate isolateb envelope
XTHENV vdd 0 drive outenv hold holdb track_hold
CLOADENV outenv 0 1p

.save v(xenv.e1) v(xenv.e2) v(xenv.e3) v(xenv.e4) v(xenv.e5) v(xenv.e6) v(xenv.e7) v(xenv.e8)
.save v(xenv.e9) v(env)
.save v(outsecl) v(fbsecl) v(outsech) v(fbsech) v(outholdl) v(fbholdl) v(outholdh) v(fbholdh)
.save v(swp) v(outdc) i(vidd) v(outwl) v(outwh)

.control
set num_threads=1

* supply current at mid range
op
let i_na = 1e9*i(vidd)
print i_na

* loop gain with each load at each end of the range
ac dec 50 0.01 100meg
let loop_secl = -v(outsecl)/v(fbsecl)
let loop_sech = -v(outsech)/v(fbsech)
let loop_holdl = -v(outholdl)/v(fbholdl)
let loop_holdh = -v(outholdh)/v(fbholdh)
let mag_secl = abs(loop_secl)
let mag_sech = abs(loop_sech)
let mag_holdl = abs(loop_holdl)
let mag_holdh = abs(loop_holdh)
let phase_secl = 180/pi*cph(loop_secl)
let phase_sech = 180/pi*cph(loop_sech)
let phase_holdl = 180/pi*cph(loop_holdl)
let phase_holdh = 180/pi*cph(loop_holdh)
meas ac fu_section_low_hz when mag_secl=1 fall=1
meas ac fu_section_high_hz when mag_sech=1 fall=1
meas ac fu_hold_low_hz when mag_holdl=1 fall=1
meas ac fu_hold_high_hz when mag_holdh=1 fall=1
meas ac phase_section_low_deg find phase_secl at=fu_section_low_hz
meas ac phase_section_high_deg find phase_sech at=fu_section_high_hz
meas ac phase_hold_low_deg find phase_holdl at=fu_hold_low_hz
meas ac phase_hold_high_deg find phase_holdh at=fu_hold_high_hz
meas ac a0_section_low_db find vdb(loop_secl) at=0.01
meas ac a0_section_high_db find vdb(loop_sech) at=0.01
meas ac a0_hold_low_db find vdb(loop_holdl) at=0.01
meas ac a0_hold_high_db find vdb(loop_holdh) at=0.01
let pm_section_low_deg = 180 + phase_section_low_deg
let pm_section_high_deg = 180 + phase_section_high_deg
let pm_hold_low_deg = 180 + phase_hold_low_deg
let pm_hold_high_deg = 180 + phase_hold_high_deg
print pm_section_low_deg pm_section_high_deg pm_hold_low_deg pm_hold_high_deg

* worst of the four
compose pm_all values pm_section_low_deg pm_section_high_deg pm_hold_low_deg pm_hold_high_deg
compose fu_all values fu_section_low_hz fu_section_high_hz fu_hold_low_hz fu_hold_high_hz
compose a0_all values a0_section_low_db a0_section_high_db a0_hold_low_db a0_hold_high_db
let pm_deg = vecmin(pm_all)
let fu_hz = vecmin(fu_all)
let a0_db = vecmin(a0_all)
print pm_deg fu_hz a0_db

* pole of each section of the filter, 3 dB down from its transfer at 10 Hz
* Each ratio of adjacent nodes is one buffered section, because the follower is flat far beyond
* it. The poles go to poles.txt for the estimate that the post step prints beside them.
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
echo "" > poles.txt
let pole_min_hz = 1e12
let pole_max_hz = 0
let k = 1
while k <= 10
  let ratio = db(gain{$&k})
  meas ac ratio_low find ratio at=10
  let corner = ratio_low - 3.0103
  meas ac pole when ratio=$&corner fall=1
  let pole{$&k}_hz = pole
  print pole{$&k}_hz
  echo "pole_hz = $&pole" >> poles.txt
  let pole_min_hz = min(pole_min_hz, pole)
  let pole_max_hz = max(pole_max_hz, pole)
  let k = k + 1
end
print pole_min_hz pole_max_hz

* closed-loop output resistance at mid range, which adds to each section resistor
meas ac rout_ohm find vm(outdc) at=10
let rout_mohm = 1e-6*rout_ohm
print rout_mohm

* follower error over the input
dc VSWEEP 0 1.9 0.01
let error_mv = 1000*(v(outdc) - v(swp))
let error_abs_mv = abs(error_mv)
meas dc offset_mv find error_mv at=0.5
meas dc vin_min_v when error_abs_mv=5 fall=1
meas dc vin_max_v when error_abs_mv=5 rise=last
meas dc error_max_mv max error_abs_mv from=0.15 to=0.9

* wake from sleep, settled within 1 mV of the final output
* Shrink the injection capacitors first. At 1 F they stall the transient at the first step, while
* 1 pF still holds each broken loop at its operating point for far longer than the run.
alter csecl capacitance = 1e-12
alter csech capacitance = 1e-12
alter choldl capacitance = 1e-12
alter choldh capacitance = 1e-12
tran 10n 15u
meas tran final_low_v find v(outwl) at=14.9u
meas tran final_high_v find v(outwh) at=14.9u
let settle_low = abs(v(outwl) - final_low_v)
let settle_high = abs(v(outwh) - final_high_v)
meas tran t_low_s when settle_low=1m cross=last
meas tran t_high_s when settle_high=1m cross=last
let t_settle_us = 1e6*(max(t_low_s, t_high_s) - 1u)
print t_settle_us
.endc
.end
