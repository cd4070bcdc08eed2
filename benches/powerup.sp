* powerup: awake channel acquiring a steady tone from a cold supply, no initial condition

.include ../cells/logamp_channel.spice

.param amplitude=1m carrier_hz=1500 acquire=450m step_db=1 max_step=5u
.csparam acquire={acquire}
.csparam carrier_hz={carrier_hz}
.csparam step_db={step_db}

* supply ramped from 0 V in 10 us; controls low, as the sequencer leaves them after reset
VDD vdd 0 PWL(0 0 10u {vdd})
VSL sleep 0 0
VIS isolate 0 0
VHO hold 0 0

* sensor: the tone from zero, then 1 dB lower for three carrier periods to read the slope
* acquire must be a whole number of carrier periods, so that the step falls on a zero crossing.
BSRC src inn V = (time < {acquire} ? {amplitude} : {amplitude*pow(10, -step_db/20)})
+ * sin(2*pi*{carrier_hz}*time)
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* la_core runs as its extraction, a flat netlist, so its offset loop's nets are x6_cfp and x6_cfn
.save v(vdd) v(out) v(xdut.x3.x6_cfp) v(xdut.x3.x6_cfn)
* 5 us steps moved OUT by under 0.05 mV against 2 us over the first 12 ms at tt, at 40 % of the time
.tran 2u {acquire + 3/carrier_hz} 0 {max_step}

.control
set num_threads=1
run
let points = length(time)
print points

* write OUT and C_F for the acquisition fit
echo "$&acquire $&carrier_hz $&step_db" > powerup_setup.txt
let cf = v(xdut.x3.x6_cfp) - v(xdut.x3.x6_cfn)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(out) cf
.endc
.end
