* store: offset store C_F across one sleep, hand-over included

* The stages and the loop are included here, not through la_core, for the reason given in loop.sp.
.include ../cells/la_stage.spice
.include ../cells/offset_loop.spice

* supplies and controls as the sequencer drives them around one sleep
* Isolate rises at 100 us and sleep 1 us later; sleep falls 600 us after that, and the window
* reconnects the store 16 settle clocks later, at 717 us.
VDD vdd 0 {vdd}
VIS isolate 0 PWL(0 0 100u 0 100.003u {vdd} 717u {vdd} 717.003u 0)
VSL sleep 0 PWL(0 0 101u 0 101.003u {vdd} 701u {vdd} 701.003u 0)
XCTRL vdd 0 sleep isolate 0 sleepb isolateb holdb control_buffer
XBIAS vdd 0 sleep sleepb vdda vbn bias_ref

* stage 1 gates at the stage output common mode, from the VCM replica of la_core
XM1 vcm vcm vt 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=41 ps=41
XM2 vt vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 vdda vr 0 sky130_fd_pr__res_high_po W=0.35 L=417
XR2 vr vcm 0 sky130_fd_pr__res_high_po W=0.35 L=233
XR3 vr vcm 0 sky130_fd_pr__res_high_po W=0.35 L=233

* chain and loop as in la_core, the loop closed
X1A vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X1B vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X1C vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X1D vdda 0 vbn vcm vcm o1p o1n la_stage pair_w=50
X2 vdda 0 vbn o1p o1n o2p o2n la_stage cm_l=330
X3 vdda 0 vbn o2p o2n o3p o3n la_stage
X4 vdda 0 vbn o3p o3n o4p o4n la_stage
X5 vdda 0 vbn o4p o4n o5p o5n la_stage
X6 vdd vdda 0 vbn o5p o5n o2p o2n isolate isolateb sleepb offset_loop

* next-stage loads on O1 to O5 are the rectifiers
XL1 vdda 0 vbn vcm vcm ld1 rectifier
XL2 vdda 0 vbn o1p o1n ld1 rectifier
XL3 vdda 0 vbn o2p o2n ld1 rectifier
XL4 vdda 0 vbn o3p o3n ld1 rectifier
XL5 vdda 0 vbn o4p o4n ld1 rectifier
XL6 vdda 0 vbn o5p o5n ld1 rectifier
RLD ld1 0 1meg

.save v(x6.cfp) v(x6.cfn) v(x6.x) v(vdda) v(isolate) v(x6.main) v(x6.keep)
* fine steps around both isolating edges, where the hand-over takes tens of ns
.tran 0.5u 760u 0 0.5u

.control
set num_threads=1
run

* read the plates before isolate rises and 1 us after the window opens, once the hand-over has ended
* Later readings add the integrator's own output as its inner nodes settle after wake, which the
* loop trims within the window; cf_window_mv shows it 40 us in.
meas tran cfp_before find v(x6.cfp) at=99u
meas tran cfn_before find v(x6.cfn) at=99u
meas tran cfp_after find v(x6.cfp) at=718u
meas tran cfn_after find v(x6.cfn) at=718u
meas tran cfp_late find v(x6.cfp) at=757u
meas tran cfn_late find v(x6.cfn) at=757u
meas tran cfp_asleep find v(x6.cfp) at=700u
meas tran cfn_asleep find v(x6.cfn) at=700u

* read the keeper's hold of X just before the main switch closes
meas tran x_reconnect find v(x6.x) at=716.9u
meas tran cfp_reconnect find v(x6.cfp) at=716.9u

* check the hand-over: both edges must overlap keeper and main switch
meas tran main_open_at when v(x6.main)=0.9 fall=1
meas tran keep_on_at when v(x6.keep)=0.9 rise=1
meas tran main_close_at when v(x6.main)=0.9 rise=1
meas tran keep_off_at when v(x6.keep)=0.9 fall=1
let overlap_isolate_ns = 1e9*(main_open_at - keep_on_at)
let overlap_reconnect_ns = 1e9*(keep_off_at - main_close_at)
if overlap_isolate_ns < 1
  echo "store: the keeper does not take X before the main switch opens"
  quit 1
end
if overlap_reconnect_ns < 1
  echo "store: the main switch does not close before the keeper lets go"
  quit 1
end

* report the differential change in mV and its charge on 20 pF, and the sleep part alone
let cf_diff_before_mv = 1000*(cfp_before - cfn_before)
let cf_change_mv = 1000*((cfp_after - cfn_after) - (cfp_before - cfn_before))
let cf_frame_mv = abs(cf_change_mv)
let cfp_change_mv = 1000*(cfp_after - cfp_before)
let cfn_change_mv = 1000*(cfn_after - cfn_before)
let cf_frame_fc = 20*cf_change_mv
let cf_sleep_mv = 1000*((cfp_asleep - cfn_asleep) - (cfp_before - cfn_before))
let x_minus_cfp_mv = 1000*(x_reconnect - cfp_reconnect)
let cf_window_mv = 1000*((cfp_late - cfn_late) - (cfp_after - cfn_after))
print cf_frame_mv cf_change_mv cfp_change_mv cfn_change_mv cf_frame_fc cf_sleep_mv cf_window_mv cf_diff_before_mv x_minus_cfp_mv
print overlap_isolate_ns overlap_reconnect_ns
.endc
.end
