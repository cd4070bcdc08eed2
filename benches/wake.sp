* wake: output 40 us after enable, after duty-cycled frames at 10 mV

.include ../cells/logamp_channel.spice
.include $ROOT/benches/sequencer.inc

* supplies
VDD vdd 0 {vdd}
VZERO zero 0 0

* enable high 1.4 ms to settle, low, then high 400 us for the handover window, which ends where every
* later window does; then 400 us of every 1 ms frame, with wakes at 3 to 8 ms
VEN enable 0 PWL(0 {vdd} 1.4m {vdd} 1.40001m 0 2m 0 2.00001m {vdd} 2.4m {vdd} 2.40001m 0
+ 3m 0 3.00001m {vdd} 3.4m {vdd} 3.40001m 0 4m 0 4.00001m {vdd} 4.4m {vdd} 4.40001m 0
+ 5m 0 5.00001m {vdd} 5.4m {vdd} 5.40001m 0 6m 0 6.00001m {vdd} 6.4m {vdd} 6.40001m 0
+ 7m 0 7.00001m {vdd} 7.4m {vdd} 7.40001m 0 8m 0 8.00001m {vdd})
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensors: 10 mV tones at carrier phases half a ripple period apart
.param carrier_hz=1500
.csparam frequency_hz={carrier_hz}
* Start every tone from zero (a delay, not a phase), so that the operating point leaves no DC on
* the 1 nF sensor. A tone that starts at 7 mV leaves that DC, which decays only with the 20 ms input
* corner, and the offset input makes the held output alternate from frame to frame.
BSRC1 src1 inn1 V = 10m*sin(2*pi*{carrier_hz}*time)
CSRC1 src1 inp1 1n
XCH1 vdd 0 inp1 inn1 out1 sleep isolate hold logamp_channel
CL1 out1 0 1p
BSRC2 src2 inn2 V = 10m*sin(2*pi*{carrier_hz}*max(time - {270/(360*carrier_hz)}, 0))
CSRC2 src2 inp2 1n
XCH2 vdd 0 inp2 inn2 out2 sleep isolate hold logamp_channel
CL2 out2 0 1p

* always-on twins at 10 mV and 1 dB lower
BSRC3 src3 inn3 V = 10m*sin(2*pi*{carrier_hz}*time)
CSRC3 src3 inp3 1n
XCH3 vdd 0 inp3 inn3 out3 zero zero zero logamp_channel
CL3 out3 0 1p
BSRC4 src4 inn4 V = 8.913m*sin(2*pi*{carrier_hz}*time)
CSRC4 src4 inp4 1n
XCH4 vdd 0 inp4 inn4 out4 zero zero zero logamp_channel
CL4 out4 0 1p

.save v(vdd) v(out1) v(out2) v(out3) v(out4) v(hold) v(enable)
* keep every step under the sequencer output delay
.tran 2u 8.15m 0 0.8u

.control
set num_threads=1
run
let points = length(time)
print points
let vmid = 0.5*v(vdd)[0]

* take the steady value and the slope from the twins, over three carrier periods before the last wake
let twin_from = 8m - 3/frequency_hz
meas tran steady avg v(out3) from=$&twin_from to=8m
meas tran lower avg v(out4) from=$&twin_from to=8m
let scale = (steady - lower)/(20*log10(10/8.913))

* check that the twin had settled by the first wake, over the ripple period before it
let twin_from = 3.04m - 0.5/frequency_hz
meas tran twin_first avg v(out3) from=$&twin_from to=3.04m
let twin_first_mv = 1000*(twin_first - steady)
let slope_mv_per_db = 1000*scale

* add the twin's own ripple over one ripple period
* At the fixed point a duty-cycled channel shows the always-on output at its ripple phase. The
* always-on output also moves at the carrier frequency, so other carrier phases can read higher.
let ripple_from = 8m - 0.5/frequency_hz
meas tran twin_max max v(out3) from=$&ripple_from to=8m
meas tran twin_min min v(out3) from=$&ripple_from to=8m
let ripple_db = max(twin_max - steady, steady - twin_min)/scale

* find when hold falls after the last enable
meas tran track_at when v(hold)=$&vmid fall=last
let track_us = 1e6*(track_at - 8m)

* judge OUT 40 us after every wake, worst of the two phases and the six wakes
* Wakes differ: the first follows the handover window, the last follows five duty-cycled frames.
let err_db = 0
let err_first_db = 0
let err_last_db = 0
let worst_wake = 0
let wake = 1
while wake <= 6
  let t_judge = 2m + wake*1m + 40u
  meas tran hold_at find v(hold) at=$&t_judge
  meas tran out_a find v(out1) at=$&t_judge
  meas tran out_b find v(out2) at=$&t_judge
  let outs = vector(2)
  let outs[0] = out_a
  let outs[1] = out_b
  let e = vecmax(abs(outs - steady))/scale
  if hold_at > vmid
    echo "wake: hold is still high 40 us after enable"
    let e = 99
  end
  let err_wake{$&wake}_db = e
  print err_wake{$&wake}_db
  if wake = 1
    let err_first_db = e
  end
  if wake = 6
    let err_last_db = e
  end
  if e > err_db
    let err_db = e
    let worst_wake = wake
  end
  let wake = wake + 1
end

* judge the worst of the measured wakes and the twin's ripple
let err_phases_db = err_db
let err_db = max(err_phases_db, ripple_db)

* find the last time after the last wake at which any phase is 0.5 dB or more off, or hold is high
* The record ends 150 us after the last wake, inside its window, so 150 means not settled by then.
let tm = time
let n = length(tm)
let settle_at = 8m
let j = n - 1
while tm[j] > 8m
  let bad = 0
  if v(hold)[j] > vmid
    let bad = 1
  end
  if abs(v(out1)[j] - steady) >= 0.5*scale
    let bad = 1
  end
  if abs(v(out2)[j] - steady) >= 0.5*scale
    let bad = 1
  end
  if bad > 0
    if tm[j] > settle_at
      let settle_at = tm[j]
    end
  end
  let j = j - 1
end
let settle_us = 1e6*(settle_at - 8m)
print err_db err_phases_db ripple_db err_first_db err_last_db worst_wake settle_us slope_mv_per_db
print track_us twin_first_mv

* write the last wake and the twin from 7.3 ms for the datasheet plot
* cutout takes its start from the vector cut-tstart, not from an argument.
echo "# steady_v $&steady" > wake.txt
echo "# slope_v_per_db $&scale" >> wake.txt
let cut-tstart = 7.3m
cutout
set wr_singlescale
set wr_vecnames
set appendwrite
wrdata wake.txt v(enable) v(hold) v(out1) v(out2) v(out3)
.endc
.end
