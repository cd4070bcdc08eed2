* loop: offset-loop gain, broken at the sense input

* The stages and the loop are included here, not through la_core, because la_core is simulated
* from its extraction, which holds no la_stage or offset_loop to instantiate.
.include ../cells/la_stage.spice
.include ../cells/offset_loop.spice

* Five stages and the offset loop wired as in la_core. The loop is broken where O5 enters the
* transconductor: its input is a gate, so the returned voltage is the loop gain. The inductors
* close the loop at DC, so the operating point is the settled one.

* supplies, awake
VDD vdd 0 {vdd}
VSL sleep 0 0
VSB sleepb 0 {vdd}
VIS isolate 0 0
VIB isolateb 0 {vdd}
XBIAS vdd 0 sleep sleepb vdda vbn bias_ref

* stage 1 gates at the stage output common mode, from the VCM replica of la_core
XM1 vcm vcm vt 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=41 ps=41
XM2 vt vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 vdda vr 0 sky130_fd_pr__res_high_po W=0.35 L=417
XR2 vr vcm 0 sky130_fd_pr__res_high_po W=0.35 L=233
XR3 vr vcm 0 sky130_fd_pr__res_high_po W=0.35 L=233

* chain as in la_core
X1A vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X1B vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X1C vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X1D vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X2 vdda 0 vbn o1p o1n o2p o2n la_stage cm_l=330
X3 vdda 0 vbn o2p o2n o3p o3n la_stage
X4 vdda 0 vbn o3p o3n o4p o4n la_stage
X5 vdda 0 vbn o4p o4n o5p o5n la_stage
X6 vdd vdda 0 vbn sp sn o2p o2n isolate isolateb sleepb offset_loop

* next-stage loads on O1 to O5 are the rectifiers
XL1 vdda 0 vbn vcm vcm ld1 rectifier
XL2 vdda 0 vbn o1p o1n ld1 rectifier
XL3 vdda 0 vbn o2p o2n ld1 rectifier
XL4 vdda 0 vbn o3p o3n ld1 rectifier
XL5 vdda 0 vbn o4p o4n ld1 rectifier
XL6 vdda 0 vbn o5p o5n ld1 rectifier
RLD ld1 0 1meg

* keeper amplifier, its loop broken at INN, driving the keeper switch, a main switch and one plate
* Its input is a copy of the loop's REF diodes, which sit where the plates do. The same cell
* buffers REF onto the N plate's switch, with the same load.
XKR1 krp krp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR2 krp vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKR3 kref krp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR4 kref kref krm 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKR5 krm krm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKEEP vdda 0 vbn kref kin kout keeper_amp
XKS1 kout vdd kx 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS2 kout 0 kx vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM1 kx vdd kp 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM2 kx 0 kp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKC1 kp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XKC2 kp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XKC3 kp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XKC4 kp 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
LKB kout kin 1e9
CKB kin kt 1
VKT kt 0 dc 0 ac 0

* break: DC through the inductors, AC from the test source
LBP o5p sp 1e9
LBN o5n sn 1e9
CBP sp tp 1
CBN sn tn 1
VTP tp 0 dc 0 ac 0.5
VTN tn 0 dc 0 ac 0.5 180

.control
set num_threads=1
op
let op_vbn_v = v(vbn)
let op_cfp_v = v(x6.cfp)
let op_cfn_v = v(x6.cfn)
let op_o5_mv = 1000*(v(o5p)-v(o5n))
let op_cf_cm_v = (v(x6.cfp)+v(x6.cfn))/2
let op_aux_tail_na = 1e9*(@m.x6.xm52.msky130_fd_pr__nfet_01v8[id])

* refer O5's offset to O2 through the three stages between them
let offset_o2_mv = abs(op_o5_mv)/31.6
print op_vbn_v op_cfp_v op_cfn_v op_cf_cm_v op_aux_tail_na op_o5_mv offset_o2_mv
ac dec 20 0.1 100meg
let loopgain = -(v(o5p)-v(o5n))/(v(sp)-v(sn))
let mag = abs(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fu_hz when mag=1 fall=1
meas ac phase_at_fu find phase_deg at=fu_hz
let pm_deg = 180 + phase_at_fu
meas ac gain_1k5_db find vdb(loopgain) at=1500
print pm_deg fu_hz gain_1k5_db

* keeper loop alone
alter @vtp[acmag]=0
alter @vtn[acmag]=0
alter @vkt[acmag]=1
ac dec 20 10 1g
let kgain = -v(kout)/v(kin)
let kmag = abs(kgain)
let kphase_deg = 180/pi*cph(kgain)
meas ac keeper_fu_hz when kmag=1 fall=1
meas ac keeper_phase_at_fu find kphase_deg at=keeper_fu_hz
let keeper_pm_deg = 180 + keeper_phase_at_fu
meas ac keeper_dc_db find vdb(kgain) at=10
print keeper_pm_deg keeper_fu_hz keeper_dc_db
.endc
.end
