* frames: held output of duty-cycled frames at 1 mV against the same channel awake

.include ../cells/logamp_channel.spice
.include $ROOT/benches/sequencer.inc

.param frames=12 amplitude=1m step_db=1 carrier_hz=1500
.csparam frames={frames}
.csparam ripple_period={1/(2*carrier_hz)}
.csparam step_db={step_db}

* supplies
VDD vdd 0 {vdd}

* enable high 3.4 ms from the operating point, low, then high 400 us of every 1 ms frame from 4 ms
* The frame from 4 ms to 5 ms repeats to the end of the run, which stops before the next rise.
* Frame 1 is the handover window, which ends at the same count as every later window.
VEN enable 0 PWL(0 {vdd} 3.4m {vdd} 3.40001m 0 4m 0 4.00001m {vdd} 4.4m {vdd} 4.40001m 0 5m 0) r=4m
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensor: 1 dB below the amplitude for six ripple periods, then the amplitude, from zero
* Step on a zero crossing of the carrier, so that the tone stays continuous and puts no new DC
* on the 1 nF sensor.
BSRC src inn V = (time < {6/(2*carrier_hz)} ? {amplitude*pow(10, -step_db/20)} : {amplitude})
+ * sin(2*pi*{carrier_hz}*time)
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel

* operating-point guesses for the envelope filter
.include envelope_start.inc
CLOAD out 0 1p

* la_core runs as its extraction, a flat netlist, so its offset loop's nets are x6_cfp and x6_cfn
.save v(vdd) v(out) v(hold) v(isolate) v(sleep) v(xdut.x3.x6_cfp) v(xdut.x3.x6_cfn)
* keep every step under the sequencer output delay
.tran 2u {3.95m + frames*1m} 0 0.8u

.control
set num_threads=1
run
let points = length(time)
print points
let vmid = 0.5*v(vdd)[0]

* find the handover window's end, where frame 1's held sample freezes
meas tran window_end when v(hold)=$&vmid rise=1 td=4m

* read the awake OUT of the same channel while it is still connected
* Mismatch gives every instance its own draw, so a separate awake twin would differ by its own
* offset (up to about 1.8 dB at 1 mV). Read OUT one and two ripple periods before the handover
* window ends, at the window's ripple phase on both carrier half cycles.
let t_odd = window_end - 2*ripple_period
let t_even = window_end - ripple_period
let t_early = window_end - 3*ripple_period
meas tran awake_odd find v(out) at=$&t_odd
meas tran awake_even find v(out) at=$&t_even
meas tran awake_early find v(out) at=$&t_early
foreach t_check $&t_early $&t_odd $&t_even
  let hold_at = 2*vmid
  let isolate_at = 2*vmid
  let sleep_at = 2*vmid
  meas tran hold_at find v(hold) at=$t_check
  meas tran isolate_at find v(isolate) at=$t_check
  meas tran sleep_at find v(sleep) at=$t_check
  if hold_at > vmid or isolate_at > vmid or sleep_at > vmid
    echo "frames: the channel is not awake and connected at $t_check s, where a reference is read"
    quit 1
  end
end

* take the slope from carrier-period means before and after the 1 dB step
* Mismatch moves OUT at 1 mV by tens of mV and the local slope with it, so a separate pair of
* awake instances would not give this channel's slope.
let step_at = 6*ripple_period
let low_from = step_at - 2*ripple_period
meas tran out_low avg v(out) from=$&low_from to=$&step_at
meas tran out_high avg v(out) from=$&t_early to=$&t_even
let scale = (out_high - out_low)/step_db
if scale <= 0
  echo "frames: OUT did not rise with the 1 dB step"
  quit 1
end
let slope_mv_per_db = 1000*scale

* check that the awake output had settled, over one carrier period
let awake_drift_db = (awake_even - awake_early)/scale

* read OUT and C_F late in every frame, and check every window's end against the handover's
echo "# frame  window_end_ms  held_OUT_V  C_F_difference_mV" > frames.txt
let held_all = vector(frames)
let cf_all = vector(frames)
let frame = 1
while frame <= frames
  let t_from = 3m + frame*1m
  let t_sample = t_from + 0.9m
  let end_at = 0
  let hold_at = 0
  meas tran end_at when v(hold)=$&vmid rise=1 td=$&t_from
  if abs(end_at - window_end - (frame - 1)*1m) > 1u
    echo "frames: window $&frame ends off the handover window's ripple phase"
    quit 1
  end
  meas tran hold_at find v(hold) at=$&t_sample
  if hold_at < vmid
    echo "frames: hold is low late in frame $&frame"
    quit 1
  end
  meas tran held find v(out) at=$&t_sample
  meas tran cfp find v(xdut.x3.x6_cfp) at=$&t_sample
  meas tran cfn find v(xdut.x3.x6_cfn) at=$&t_sample
  let held_all[frame - 1] = held
  let cf_all[frame - 1] = 1000*(cfp - cfn)
  let end_ms = 1000*end_at
  let cf_mv = cf_all[frame - 1]
  echo $&frame $&end_ms $&held $&cf_mv >> frames.txt
  let frame = frame + 1
end

* judge the last odd and the last even frame against the awake OUT at the window's ripple phase
* A 1 ms frame is 1.5 carrier periods, so alternate windows end on opposite carrier half cycles,
* and with the untrimmed offset the awake OUT differs between them too. The reference averages
* the two half cycles, because a single point would give one parity all of that difference and
* the other none, depending on which ripple period is read.
if frames - 2*floor(frames/2) = 0
  let held_even = held_all[frames - 1]
  let held_odd = held_all[frames - 2]
else
  let held_odd = held_all[frames - 1]
  let held_even = held_all[frames - 2]
end
let reference = 0.5*(awake_odd + awake_even)
let err_odd_db = (held_odd - reference)/scale
let err_even_db = (held_even - reference)/scale

* split off what duty cycling adds, against the awake OUT on each frame's own half cycle
let added_odd_db = (held_odd - awake_odd)/scale
let added_even_db = (held_even - awake_even)/scale
let added_first_db = (held_all[0] - awake_odd)/scale
let awake_alternation_db = (awake_odd - awake_even)/scale
let held_alternation_db = (held_odd - held_even)/scale

* list C_F's change over the run and its largest steps
* C_F ripples at the carrier and alternate windows leave it at opposite phases, so the step
* between frames of one parity shows the walk without that ripple.
let cf_first_mv = cf_all[0]
let cf_change_mv = cf_all[frames - 1] - cf_all[0]
let cf_max_step_mv = vecmax(abs(cf_all[1,frames - 1] - cf_all[0,frames - 2]))
let cf_max_parity_step_mv = vecmax(abs(cf_all[2,frames - 1] - cf_all[0,frames - 3]))

* compare C_F's awake change over the last two frames' time before the handover window ends
let t_awake = window_end - 6*ripple_period
meas tran cfp_awake find v(xdut.x3.x6_cfp) at=$&t_awake
meas tran cfn_awake find v(xdut.x3.x6_cfn) at=$&t_awake
meas tran cfp_end find v(xdut.x3.x6_cfp) at=$&window_end
meas tran cfn_end find v(xdut.x3.x6_cfn) at=$&window_end
let cf_awake_mv = 1000*((cfp_end - cfn_end) - (cfp_awake - cfn_awake))

print slope_mv_per_db awake_drift_db awake_alternation_db held_alternation_db
print added_first_db added_odd_db added_even_db
print cf_first_mv cf_change_mv cf_max_step_mv cf_max_parity_step_mv cf_awake_mv
print err_odd_db err_even_db
let err_db = max(abs(err_odd_db), abs(err_even_db))
print err_db
.endc
.end
