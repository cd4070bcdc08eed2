# surewake-logamp datasheet

surewake-logamp is one channel of a power-gated logarithmic amplifier for the sound processor of a fully implantable
cochlear implant, built on SKY130. It takes the 1.5 kHz carrier from a piezoelectric sensor (1 nF source impedance)
and holds, on OUT, a voltage that follows the log of the carrier's envelope from 1 to 100 mV peak, about 10.7 mV/dB at
typical. The channel is awake for about 353 us of every 1 ms frame and sleeps below a nanoamp for the rest. Its
envelope filter, its offset-loop store and its input gates keep their charge behind switches through sleep, so the
channel wakes into the envelope that it left and its output is back within 0.5 dB 40 us after enable.

The channel is five resistor-loaded limiting stages in weak inversion with an offset loop, seven full-wave rectifiers
(one at the input of every stage, one on the last stage's output for the low end, and a degenerated one at the input
for the top of the range), an offset store that keeps its charge across every reconnection, a held envelope filter
of ten buffered RC sections near 2.25 kHz, a track-and-hold on 2 pF, and a beta-multiplier reference behind PMOS
headers. A synthesisable sequencer (`rtl/wake_sequencer.sv`) runs the frame from one enable input and a 1 MHz clock.
The limiting chain and its offset loop (`la_core`) are drawn in Magic. The other blocks are schematics.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, always on; feeds the headers, the control buffers and every hold-switch well |
| VSS | ground | |
| INP, INN | input | the sensor, a floating two-terminal source behind 1 nF; biased to about 1.2 V through 10 MΩ each while connected |
| OUT | output | held envelope, 0.26 V at 1 mV to 0.69 V at 100 mV at typical, into a 1 pF stimulator input |
| SLEEP | input, from the sequencer | high: headers off, VBN clamped low |
| ISOLATE | input, from the sequencer | high: envelope filter, offset store and input gates cut from their drivers |
| HOLD | input, from the sequencer | high: OUT holds |

The sequencer has the inputs `enable` (high for the part of the frame in which the channel may be awake), `clk`
(1 MHz) and `rst_n`, and drives SLEEP, ISOLATE and HOLD. All three controls low is the awake, connected and tracking
state, which is also where the channel comes out of reset.

## Operation

Every frame the sequencer wakes the channel, lets the reference and the followers settle, connects the held nodes for
exactly one period of the rectified carrier, samples the filter output onto OUT, isolates and sleeps.

```
clk cycles after enable rises:  0  2        18                          351 352 353
enable   ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________ (falls by 1 ms)
SLEEP    ‾‾‾‾‾‾‾‾‾‾‾\____________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾
ISOLATE  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
HOLD     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                    |<- N_SETTLE ->|<---------- N_WINDOW ---------->|
                     reference and        held nodes connected,       hold, isolate, sleep
                     followers settle     OUT tracks
```

| phase | SLEEP | ISOLATE | HOLD | length |
|---|---|---|---|---|
| asleep | 1 | 1 | 1 | until enable is seen high after the two-flop synchroniser |
| settle | 0 | 1 | 1 | N_SETTLE clocks (16) |
| window | 0 | 0 | 0 | exactly N_WINDOW clocks (333); enable falling ends it at once |
| hold | 0 | 0 | 1 | one clock |
| isolate | 0 | 1 | 1 | one clock, then asleep, whether enable is still high or not |

The next window needs enable low, then high. After reset the channel stays awake and connected while enable is high.
When enable first falls it stays connected until enable rises again, then counts N_SETTLE and one window and holds
(the handover), or it holds and sleeps after N_HANDOVER clocks (1024) without a rise. The held nodes therefore start
duty cycling at the same ripple phase as every later window.

After power-up C_F holds no correction, and OUT is out of conformance until the offset loop has charged it, which
takes up to 357 ms awake at ss_cold (238 ms at tt and 149 ms at ff_hot, to within 0.5 dB at 1 mV, `make powerup` on commit e30afb9, `doc/powerup.rst`).
Keep enable high until then, because the loop runs only in the windows once duty cycling starts.

The wake-up is shown below, from the wake bench at typical: OUT 40 us after enable, after 600 us asleep, against the
always-on twin at 10 mV.

![Wake after 600 us asleep](datasheet/wake.png)

### Setting N_SETTLE and N_WINDOW

N_WINDOW sets the connected time, and it must be one period of the rectified carrier, N_WINDOW = round(f_clk / (2 f_c)).
For the 1.5 kHz channel with a 1 MHz clock that is 333. A window of a whole ripple period lets every held section
integrate the ripple to the same value in every frame, so the sample does not depend on the carrier's phase against
the frame. A channel for another band takes its own N_WINDOW, and its envelope poles must be scaled with its carrier.
A carrier off the value that N_WINDOW was set for leaves part of a ripple period in each window: at 1.45 and 1.55 kHz
the wake error is 0.80 and 0.90 dB (see Records below), so N_WINDOW should be set within about 1 % of the band's
centre.

N_SETTLE must cover the reference's start-up (1.6 us at ss_cold) and the followers' settling after wake (about 4 us at
ss_cold) with margin, because a held node that is reconnected to a follower that has not settled takes a step. 16 clocks
is four times the slower of the two. A shorter N_SETTLE only shortens the time to the first tracked OUT (19.4 us with
16); the planted logic fault in the sign-off shortens it to show that the self-checking bench catches it.

Both are parameters of `wake_sequencer` (`N_SETTLE`, `N_WINDOW`, `N_HANDOVER`).

## Electrical characteristics

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, resistors
and capacitors low). Every row is judged by `signoff`, which runs the project's benches and holds each figure to the
specification's limit. The source column says what was simulated. la_core runs as its Magic extraction (capacitance
only) in every bench that includes it, with the other blocks as schematics with junction areas and estimated wire
loads. Mismatch rows give the worst fixed-seed sample. Rows marked "project" are the project's own, added by its design
review.

<!-- rows: begin -->
<!-- Generated by scripts/datasheet_rows.py from the spec/values.csv of each configuration's run; edit the script, not this table. -->

Figures from the CI run of commit d71fc2e on 2026-12-24.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| conformance | at most 2 dB | 0.226 | 0.454 | 0.164 | transistors, la_core extracted | met |
| conformance_mismatch, 10 mismatch samples (worst) | at most 2 dB | 0.916 |  |  | transistors, la_core extracted | met |
| wake | at most 0.5 dB | 0.164 | 0.167 | 0.29 | transistors, la_core extracted | met |
| noise | at most 15 uVrms | 7.12 | 7.01 | 7.39 | transistors, la_core extracted (.noise) | met |
| active_current | at most 30 uA | 15.3 |  |  | transistors, la_core extracted | met |
| sleep_current | at most 20 nA | 0.127 |  |  | transistors, la_core extracted | met |
| hold_drift | at most 10 mV |  |  | 0.548 | transistors, la_core extracted | met |
| model | at most 0.5 dB | 0.353 | 0.383 | 0.298 | Verilog-A model against transistors (la_core extracted) | met |
| low_edge (stretch) | at most 0.3 mV | 0.316 | 0.316 | 0.316 | transistors, la_core extracted | missed, gates nothing |
| fast_wake (stretch) | at most 15 us | 19.4 | 19.4 | 19.4 | transistors, la_core extracted | missed, gates nothing |
| main_typical | at most 2 dB | 0.671 |  |  | transistors, la_core extracted, with the sequencer | met |
| main_corners | at most 2 dB | 0.149 | 0.359 | 0.173 | transistors, la_core extracted, with the sequencer | met |
| loop_stability | at least 60 deg | 89.4 | 89.6 | 89.2 | transistors, schematic stages and loop (loops broken at the sense input and the keeper) | met |
| bias_startup | at most 20 us | 1.32 | 1.58 | 1.16 | transistors, schematic of bias_ref | met |
| seq_bench | at most 0 | 0 |  |  | RTL in Icarus | met |
| seq_reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_route | at most 0 | 0 |  |  | OpenROAD flow, sky130hd | met |
| flow_setup | at least 0 ns | 9.51 |  |  | OpenROAD flow, sky130hd | met |
| flow_hold | at least 0 ns | 0.164 |  |  | OpenROAD flow, sky130hd | met |
| wake_settled_start (project) | -0.5 to 0.5 mV | -0.0703 | -0.0115 | 0.099 | transistors, la_core extracted | met |
| follower_stability (project) | at least 60 deg | 89.3 | 89.7 | 89.1 | transistors, schematic of the envelope blocks | met |
| envelope_poles (project) | at least 1500 Hz | 2255 | 1715 | 3049 | transistors, schematic of the envelope blocks | met |
| loop_offset (project), 5 mismatch samples (worst) | at most 0.1 mV | 0.0924 |  |  | transistors, schematic stages and loop (loops broken at the sense input and the keeper) | met |
| keeper_stability (project) | at least 60 deg | 68.5 | 71.9 | 69.6 | transistors, schematic stages and loop (loops broken at the sense input and the keeper) | met |
| cf_frame (project), 3 mismatch samples (worst) | at most 0.02 mV | 0.006 | 0.006 | 0.013 | transistors, schematic stages and loop, one sleep | met |
| frames_held (project), 2 mismatch samples (worst) | at most 0.5 dB |  |  | 0.622 | transistors, la_core extracted, with the sequencer | missed, pending |
| cf_droop (project), 3 mismatch samples (worst) | at most 0.15 mV | 0.353 | 1.24 | 0.53 | transistors, la_core extracted | missed, pending |
| conformance_mismatch_ss_cold (project), 5 mismatch samples (worst) | at most 2 dB |  | 1.08 |  | transistors, la_core extracted | met |
| conformance_mismatch_ff_hot (project), 5 mismatch samples (worst) | at most 2 dB |  |  | 0.718 | transistors, la_core extracted | met |
| am_gain_200hz (project) | at least 0.7 | 0.683 |  |  | transistors, la_core extracted, with the sequencer | missed, pending |
| seq_reset_awake (project) | at most 0 | 0 |  |  | RTL in Icarus | met |
| core_noise (project) | at most 15 uVrms | 7.16 | 7.04 | 7.45 | transistors, la_core extracted alone (.noise) | met |

<!-- rows: end -->

The wake row takes the worse of two measured carrier phases and the always-on twin's own ripple over one ripple
period; other carrier phases can read higher. Noise is from `.noise` on the operating point of the awake channel.
ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of the duty-cycled
channel is this estimate; R_IN's thermal noise is added from its transfer function, because ngspice gives the kit's
res_xhigh_po no noise.

![Transfer curve and conformance error at the three corners](datasheet/transfer.png)

![Input-referred noise density](datasheet/noise_density.png)

![OUT under the 200 Hz AM stimulus](datasheet/am_response.png)

## Current and area

| item | value | source |
|---|---|---|
| active supply current, tt | 15.3 uA | supply bench, transient |
| sleep supply current, tt, 27 C | 0.127 nA | supply bench, transient |
| mean current over a 1 ms frame, tt | about 5.4 uA | 15.3 uA for the 353 us awake, an estimate |
| drawn core (la_core), 519.7 x 316.7 um | 0.165 mm2 | `make layout` |
| MIM capacitors outside the core (envelope filter 40 units, C_H 2 units) | about 0.034 mm2 | device areas, not drawn |
| sequencer, sky130hd, standard cells | 1383 um2 | OpenROAD flow, below |

The channel outside la_core is not drawn, so its area is the device estimate above plus routing.

![la_core layout](datasheet/layout.png)

### Sequencer through the stock OpenROAD flow

`make flow` (the sign-off's flow bench, `scripts/flow.sh`) takes the sequencer through the stock flow on sky130hd at
1 MHz with a 5 % derate, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The
figures below come from the same CI run as the row table.

| figure | value |
|---|---|
| routing violations (DRC and antenna) | 0 |
| setup slack, slow / fast | 9.51 ns / 9.83 ns |
| hold slack, slow / fast | 0.403 ns / 0.164 ns |
| standard-cell area | 1383 um2 |
| core area | 3416 um2 |
| power, the flow's own report with its default activity | 2.99 uW |

The flow's power assumes the flow's default switching activity on a 1 MHz clock that runs all the time. In the
channel the sequencer's clock runs through the whole frame, so this is the sequencer's share of the channel's mean
current at 1.8 V (about 1.7 uA), an estimate that the supply bench does not include.

## Verilog-A model

`model/logamp_channel.va` is a model of the whole channel for OpenVAF, with the ports of `logamp_channel`. It reads
as the channel's equations: the five limiting stages as L tanh(A v / L), the offset loop as a held integrator on the
fifth stage that subtracts at the second, the seven rectifier taps as the law of their instantaneous input, R_SUM and
the nine buffered sections as held RC nodes, each follower as a fitted static law, and the track-and-hold with its
pedestal and droop. It has no events: ISOLATE, HOLD and SLEEP act through smooth functions of their voltages, so the
same sequencer drives it through d_cosim.

Build it with `make` (`build/model/logamp_channel.osdi`) and load it with `osdi build/model/logamp_channel.osdi` in
the `.spiceinit` of the run folder. The model bench (`scripts/model_bench.py`, the sign-off's `model` bench) fits
every parameter from block runs at the corner and writes them to `model_parameters.txt` and a `.model` card in
`model.inc` in its run folder:

| block run | parameters |
|---|---|
| la_core with the seven rectifiers, 300 mV tone; `.op`; `.ac` | stage gain and limit (a1 to a5, l1 to l5), the input common mode, the loop's high-pass corner |
| rectifier, DC sweep at two SUM levels, and the matched tap under stage-limited sines at the carrier | floor, saturation, knee and shape of the small and the degenerated tap at IN and of the matched taps (fitted to their carrier-rate means), and the output conductance |
| envelope filter, DC sweep and `.ac` | R_SUM, C_E1, the nine section poles, the follower law and its span |
| track-and-hold, transient and `.ac` | C_H, the track resistance, the pedestal charge and the droop |

The model's held output agrees with the transistors' at 1, 10 and 100 mV to within the row `model` above. Its worst
case is 1 mV at ff_hot, where the transistors' offset loop moves C_F by a few millivolts under the saturated carrier
and the followers add less offset to the rippling held nodes than their static law, and neither is in the model
(design notes, Error at 1 mV at ff_hot). Under the AM stimulus at typical the model's held samples are within
0.80 dB of the transistors' (0.42 dB rms, 11 samples, the same CI run). The difference is mostly the ripple that each
window freezes, a few millivolts either way. The model's held-sample gain at 200 Hz is 0.692, against 0.682 from the
transistors. The model is for records and system studies, not
for sign-off: every row of the specification other than `model` is judged on transistors.

## Records outside CI

These are make targets. Their pages are in `doc/`, with the run that made them.

| record | source | result | page |
|---|---|---|---|
| transfer curve 0.1 to 300 mV in 1 dB steps, three corners | model | conformance 0.45, 0.41 and 0.66 dB over 1 to 100 mV; within 2 dB down to 0.56, 0.56 and 0.63 mV | `doc/model_transfer.rst` |
| held-sample gain against modulation frequency, 50 to 400 Hz | model | 0.98 at 50 Hz, 0.81 at 150 Hz, 0.69 at 200 Hz, 0.43 at 300 Hz, 0.22 at 400 Hz | `doc/model_am_gain.rst` |
| carrier phase 0 to 315 degrees | model | held OUT within 0.095 dB over the phases; gain 0.692 to 0.693 | `doc/model_phase.rst` |
| carriers 1.3 to 1.7 kHz | model | held OUT within 0.34 dB of the 1.5 kHz line; gain 0.685 to 0.693 | `doc/model_carriers.rst` |
| carrier phase 0 to 135 degrees | transistors | am_gain 0.682 to 0.683, main rows met | `doc/phase_sweep.rst` |
| carriers 1.45 and 1.55 kHz | transistors | wake 0.80 and 0.90 dB, over the 0.5 dB limit; main_corners 0.20 and 0.25 dB | `doc/detuned.rst` |
| crossed corners of supply, temperature and passives | transistors | every row met; low_edge (stretch) missed | `doc/corners.rst` |
| ten mismatch samples at ss_cold and ff_hot | transistors | conformance within 2 dB | `doc/corners.rst` |
| power-up at 1 mV, awake, three corners | transistors | within 2 dB from 147 to 352 ms and within 0.5 dB from 149 to 357 ms after the supply ramp | `doc/powerup.rst` |
| 50 frames at 1 mV at ff_hot, with mismatch | transistors | missed: C_F walks about 0.75 mV a frame (commit af3ffb6) | `doc/corners.rst` |

## What is not met

| item | figure | reason |
|---|---|---|
| am_gain_200hz (project row, at least 0.7) | 0.683 at tt | Ten sections near 2.25 kHz pass 0.682 of a 200 Hz modulation. Poles near 2.4 kHz met 0.7 in simulation, but res_xhigh_po's temperature coefficient, which ngspice drops, would then put the wake row over its limit at ff_hot. Three attempts are recorded (design notes, Held-sample gain against ripple). The next design is an exact-window integration into one held node, to be reviewed before it is built. |
| frames_held (project row, at most 0.5 dB) | 0.62 dB at ff_hot, sample 1 | Duty cycling adds +0.09 and -0.07 dB there, but that mismatch draw's awake output alternates by 1.06 dB between the carrier half cycles at 1 mV, and the row's reference takes half of it. Sample 2 reads 0.12 dB (design notes, Held frames under new mismatch draws). |
| cf_droop (project row, at most 0.15 mV) | up to 1.24 mV at ss_cold | Read inside the sleep, where the keeper's input device pulls the P plate as VDDA collapses. Three attempts are recorded; a copy of the keeper on the N plate met the row at tt and ff_hot but made held frames alternate more and was not kept (design notes, C_F inside the sleep). |
| offset store in continuous duty cycling at 1 mV | C_F walks about 0.75 mV a frame at ff_hot over 50 frames | The 50-frame record was made before the hand-over was shortened, and the held output stayed within 0.43 dB of the awake output over those 50 frames. The store as built walks in continuous duty cycling at 1 mV, is not settled after many frames, and moves the held output away from the always-on output as it walks, most at ff_hot. The sense integrates O5 over opposite carrier half cycles in alternate windows (design review H9). The fix changes the plan and needs its own review. |
| detector matching | 1.9 to 2.1 mV (sigma) on the taps on O1 to O5 | 25 um2 a device; 100 um2 reaches 1 mV but its gate capacitance put the wake row over its limit at ff_hot. |
| CI time | 2058 s on 8 cores | Over the 25 minutes. The sequencer benches' 0.8 us steps, which d_cosim needs, and the four-channel wake bench set it (design notes, CI time). |
| low_edge (stretch, at most 0.3 mV) | 0.32 mV | The lowest tone within 2 dB on the quarter-decade grid; the 0.18 mV tone is about 2.5 dB off at ss_cold. A stretch row gates nothing. |
| fast_wake (stretch, at most 15 us) | 19.4 us | OUT starts to track 19.4 us after enable (synchroniser, N_SETTLE and the buffer), already within 0.5 dB; a stretch row gates nothing. |
| carriers off 1.5 kHz | wake 0.80 to 0.90 dB at 1.45 and 1.55 kHz | The window is then not a whole ripple period; set N_WINDOW for the band. |
