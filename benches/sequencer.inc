* Wake sequencer drive

* Power VDDD from {vdd}, because the bridge levels follow that parameter.
* Place wake_drive once a deck and run one transient a process. libvvp holds a single
* simulation, so a second instance crashes ngspice and a second tran leaves the outputs low
* without an error.
* Drive ENABLE from a PWL that lists every edge. ngspice 45 misses the rising edge of a 1 ms PULSE at
* 2.05 ms when the time step is long, and the wake-up then starts up to 10 us late.
.subckt wake_drive VDDD VSS ENABLE RSTN SLEEP ISOLATE HOLD

* Sense enable and reset
aenable_in [%vd(ENABLE VSS) %vd(RSTN VSS)] [enable_d rstn_d] wake_in
.model wake_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n

* Clock at 1 MHz
* The flat frequency table leaves VDDD only as a placeholder control. The clock stays
* digital, so it adds no analog time points.
aclock VDDD clk_d wake_clock
.model wake_clock d_osc cntl_array=[0 3] freq_array=[1e6 1e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n

* Run the sequencer RTL
* Delay the outputs 0.9 us, longer than the benches' 0.8 us largest time step. d_cosim
* otherwise cuts back a time step to show an output that VVP produced inside it, and
* ngspice can then land before VVP's time ("time reversal" error). The sequence reaches
* the channel 0.9 us after each clock edge, which only makes wake-up later.
* d_cosim maps the first pin of a list to the most significant bit, so each list reads as
* the wrapper's concatenation ({enable, rst_n, clk} in, {hold, isolate, sleep} out).
asequencer [enable_d rstn_d clk_d] [hold_d isolate_d sleep_d] wake_rtl
.model wake_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
+ delay=900n

* Convert to analog
aout [sleep_d isolate_d hold_d] [sleep_a isolate_a hold_a] wake_out
.model wake_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=3n t_fall=3n

* Buffer through kit cells
* buf_2: ns edges into the control buffers and their wiring
Xsleep_buf sleep_a VSS VSS VDDD VDDD SLEEP sky130_fd_sc_hd__buf_2
* buf_2: as above
Xisolate_buf isolate_a VSS VSS VDDD VDDD ISOLATE sky130_fd_sc_hd__buf_2
* buf_2: as above
Xhold_buf hold_a VSS VSS VDDD VDDD HOLD sky130_fd_sc_hd__buf_2

.ends wake_drive
