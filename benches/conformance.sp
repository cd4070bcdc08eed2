* conformance: steady tones, channel awake from its operating point

.include ../cells/logamp_channel.spice

.param tper={1/1500} ttone={4/1500}

* supplies and control, awake and tracking
VDD vdd 0 {vdd}
VSL sleep 0 0
VIS isolate 0 0
VHO hold 0 0

* sensor: tone source behind 1 nF, amplitude stepped upward at carrier zero crossings
VAMP amp 0 PWL(0 0.1778m
+ {1*ttone} 0.1778m {1*ttone+1u} 0.3162m {2*ttone} 0.3162m {2*ttone+1u} 0.5623m
+ {3*ttone} 0.5623m {3*ttone+1u} 1m {4*ttone} 1m {4*ttone+1u} 1.778m
+ {5*ttone} 1.778m {5*ttone+1u} 3.162m {6*ttone} 3.162m {6*ttone+1u} 5.623m
+ {7*ttone} 5.623m {7*ttone+1u} 10m {8*ttone} 10m {8*ttone+1u} 17.78m
+ {9*ttone} 17.78m {9*ttone+1u} 31.62m {10*ttone} 31.62m {10*ttone+1u} 56.23m
+ {11*ttone} 56.23m {11*ttone+1u} 100m)
BSRC src inn V = v(amp)*sin(2*pi*1500*time)
CSRC src inp 1n

XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* Without these guesses a Newton step overflows the res_xhigh_po body in some mismatch samples at
* ss_cold and voids the run.
.include envelope_start.inc

.save v(out) v(xdut.env) v(amp)
* keep steps at 2 us: at 5 us one step of the 100 mV tone once landed on a false solution of the
* res_xhigh_po body, with R_IN at kilovolts
.tran 2u {12*ttone} 0 2u

.control
set num_threads=1
run
compose amps values 0.1778 0.3162 0.5623 1 1.778 3.162 5.623 10 17.78 31.62 56.23 100
let period = 1/1500
let tone = 4/1500
echo "# amplitude_mV  OUT_V (last carrier-period mean)" > tones.txt
let settle = 0
let k = 0
while k < 12
  let tend = (k+1)*tone
  let ta = tend - 2*period
  let tb = tend - period
  meas tran mean_prev avg v(out) from=$&ta to=$&tb
  meas tran mean_last avg v(out) from=$&tb to=$&tend
  let a = amps[k]
  echo $&a $&mean_last >> tones.txt
  let step = abs(mean_last - mean_prev)
  if step > settle
    let settle = step
  end
  let k = k + 1
end
* ripple at ENV over the last period of the 1, 10 and 100 mV tones
meas tran ripple_1mv pp v(xdut.env) from={4*4/1500-1/1500} to={4*4/1500}
meas tran ripple_10mv pp v(xdut.env) from={8*4/1500-1/1500} to={8*4/1500}
meas tran ripple_100mv pp v(xdut.env) from={12*4/1500-1/1500} to={12*4/1500}
let ripple_1mv_mv = ripple_1mv*1000
let ripple_10mv_mv = ripple_10mv*1000
let ripple_100mv_mv = ripple_100mv*1000
let settle_mv = settle*1000
print ripple_1mv_mv ripple_10mv_mv ripple_100mv_mv settle_mv
.endc
.end
