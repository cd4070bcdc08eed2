* startup: reference current after SLEEP falls
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias_ref.spice
.include ../cells/control_buffer.spice

* supply and controls
VDD VDD 0 {vdd}
VSLEEP SLEEP 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)
XCTRL VDD 0 SLEEP VDD VDD SLEEPB ISOLATEB HOLDB control_buffer
CISOLATEB ISOLATEB 0 20f
CHOLDB HOLDB 0 20f

XDUT VDD 0 SLEEP SLEEPB VDDA VBN bias_ref

* channel tails on VBN
* Each tail drain is tied to VDDA through a res_high_po load sized for a drain near 0.55 V.
XTAIL1 D1 VBN 0 0 sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLOAD1 VDDA D1 0 sky130_fd_pr__res_high_po W=0.69 L=550
XTAIL2 D2 VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD2 VDDA D2 0 sky130_fd_pr__res_high_po W=0.69 L=2400
XTAIL3 D3 VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD3 VDDA D3 0 sky130_fd_pr__res_high_po W=0.69 L=2400
XTAIL4 D4 VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD4 VDDA D4 0 sky130_fd_pr__res_high_po W=0.69 L=2400
XTAIL5 D5 VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD5 VDDA D5 0 sky130_fd_pr__res_high_po W=0.69 L=2400
XTAILVCM D6 VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADVCM VDDA D6 0 sky130_fd_pr__res_high_po W=0.69 L=2400
XTAILLOOP D7 VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOADLOOP VDDA D7 0 sky130_fd_pr__res_high_po W=0.69 L=5280
CVBN VBN 0 50f

* rest of the channel on VDDA, about 2 uA
XREST VDDA 0 0 sky130_fd_pr__res_high_po W=0.69 L=1900
CVDDA VDDA 0 2p

.control
save v(SLEEP) v(VDDA) v(VBN) @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 10n 31u

* reference current in the VBN diode
let iref = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
let tfall = 1u

* fails, and voids what follows, if the reference never starts
meas tran t_on when iref=0.1u rise=1
meas tran i_final avg iref from=26u to=31u

* last exit from the 5% band
let deviation = abs(iref - i_final)
let band = 0.05 * i_final
meas tran t_settled when deviation=$&band cross=last from=$&t_on

let t_us = (t_settled - tfall) * 1e6
let i_ua = i_final * 1e6
print t_us i_ua
.endc
.end
