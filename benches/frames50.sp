* frames50: offset store and held output over 50 duty-cycled frames at 1 mV

.include ../cells/logamp_channel.spice
.include $ROOT/benches/sequencer.inc

* supplies
VDD vdd 0 {vdd}

* enable high 2.4 ms from the operating point, then 400 us of every 1 ms frame for 50 frames
* The frame from 3 ms to 4 ms repeats to the end of the run, which stops before the next rise.
VEN enable 0 PWL(0 {vdd} 2.4m {vdd} 2.40001m 0 3m 0 3.00001m {vdd} 3.4m {vdd} 3.40001m 0 4m 0) r=3m
VRST rstn 0 PWL(0 0 0.5u 0 0.51u {vdd})
XSEQ vdd 0 enable rstn sleep isolate hold wake_drive

* sensor: 1 mV tone behind 1 nF, from zero
BSRC src inn V = 1m*sin(2*pi*1500*time)
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* la_core runs as its extraction, a flat netlist, so its offset loop's nets are x6_cfp and x6_cfn
.save v(vdd) v(out) v(hold) v(xdut.x3.x6_cfp) v(xdut.x3.x6_cfn)
* keep every step under the sequencer output delay
.tran 2u 52.95m 0 0.8u

.control
set num_threads=1
run
let points = length(time)
print points
let vmid = 0.5*v(vdd)[0]

* sample OUT and C_F late in every sleep, and list them
echo "# frame  held OUT_V  C_F difference_mV" > frames.txt
let frame = 1
let cf_max_step_mv = 0
let cf_previous = 0
while frame <= 50
  let t_sample = 2.9m + frame*1m
  meas tran held find v(out) at=$&t_sample
  meas tran hold_at find v(hold) at=$&t_sample
  meas tran cfp find v(xdut.x3.x6_cfp) at=$&t_sample
  meas tran cfn find v(xdut.x3.x6_cfn) at=$&t_sample
  if hold_at < vmid
    echo "frames50: hold is low late in frame $&frame"
    quit 1
  end
  let cf_mv = 1000*(cfp - cfn)
  echo $&frame $&held $&cf_mv >> frames.txt
  if frame = 1
    let held_first = held
    let cf_first_mv = cf_mv
  end
  if frame = 10
    let held_tenth = held
  end
  if frame = 49
    let held_before = held
  end
  if frame > 1
    if abs(cf_mv - cf_previous) > cf_max_step_mv
      let cf_max_step_mv = abs(cf_mv - cf_previous)
    end
  end
  let cf_previous = cf_mv
  let frame = frame + 1
end
let held_last = held
let cf_last_mv = cf_mv
let cf_change_mv = cf_last_mv - cf_first_mv
* compare frames of one parity, because alternate windows hold opposite carrier half cycles
let held_drift_mv = 1000*abs(held_last - held_tenth)
let held_total_mv = 1000*(held_last - held_first)
let held_alternation_mv = 1000*abs(held_last - held_before)
print cf_first_mv cf_last_mv cf_change_mv cf_max_step_mv held_drift_mv held_total_mv held_alternation_mv
.endc
.end
