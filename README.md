# surewake-logamp

surewake-logamp is a power-gated, five-stage subthreshold logarithmic amplifier channel on SKY130, a hard macro for the
sound processor of a fully implantable cochlear implant. It converts the envelope of a 1.5 kHz carrier from 1 to
100 mV peak into a held output voltage that follows the log of the input, about 10.7 mV/dB at typical. A sequencer powers
the channel up in every 1 ms frame and connects its held nodes for exactly one period of the rectified carrier
(333 us). In the rest of the frame the channel sleeps at well under a nanoamp, and its envelope filter, offset-loop
filter and input gates keep their charge behind switches, so the channel wakes into the envelope it left and no loop
has to settle again.

```
 INP ─┬─[R_IN]─ VCM            ┌──────────── offset loop (C_F held in sleep) ◄───────────┐
 INN ─┴─[R_IN]─ VCM            ▼                                                          │
      │   ┌────────┐ O1 ┌────────┐ O2 ┌────────┐ O3 ┌────────┐ O4 ┌────────┐ O5 ──────────┘
      └──►│stage 1 │───►│stage 2 │───►│stage 3 │───►│stage 4 │───►│stage 5 │
          └────────┘    └────────┘    └────────┘    └────────┘    └────────┘
 IN ─► rect 6 (degenerated top end)
 IN ─► rect 1    O1 ─► rect 2   O2 ─► rect 3   O3 ─► rect 4   O4 ─► rect 5   O5 ─► rect 7
            └──────────┴─────────────┴──────┬───────┴──────────────┴─────────────┘
 SUM ─[S]─ E1 (R_SUM, C_E1) ─▷─[S, R_E2]─ E2 ─▷─ ... ─▷─[S, R_E10]─ ENV ─▷─ DRIVE ─[S_TH]─ OUT (C_H ∥ 1 pF)
 bias_ref: PMOS headers, beta multiplier, start-up          wake_sequencer: enable ─► SLEEP, ISOLATE, HOLD
```

The datasheet, with every row at every corner, the pins, the frame timing and the model, is
[doc/datasheet.md](doc/datasheet.md).

The envelope filter is ten held RC sections near 2.25 kHz at typical, each driven by a unity-gain follower, with
every held node on 6.8 to 7.9 pF. Its poles come from `scripts/envelope_estimate.py`, which trades the held-sample gain
at 200 Hz against the ripple that the wake row sees at ff_hot. Seven rectifiers sum into R_SUM (8.57 MΩ): one at the
input of every stage, one on O5 for the low end, and a degenerated one at the input for the top end. The taps on O1 to
O5 have matched 25 um² detectors.

The offset loop keeps its state in C_F (20 pF a plate). While the store is isolated, a keeper buffer holds the
integrator output at the P plate, the N plate sits on REF through a matched switch driven by an identical buffer, and
the output copies' gates hold their level, so that reconnection shares no charge onto C_F. The hand-over between keeper
and main switch is make-before-break at both edges, with overlaps of 5 to 17 ns from a local delay, and half-size
dummies give back the P plate's switch charge.

The limiting chain and its offset loop (`la_core`) are drawn in Magic by `layout/la_core.tcl`: stage 1 as one
common-centroid row (ABBAABBA with dummies at both ends), stages 2 to 5 and the loop's pairs as side-by-side pairs,
the loads interdigitated, and C_F beside the auxiliary pair. Every bench that includes the core simulates its
extraction.

## Results

The figures below were made by `.ci/run` on a clean clone of commit d71fc2e on 2026-12-24, which took 2058 s on
8 cores, over the 25 minutes that CI must keep to (listed in `signoff/pending`). `signoff run signoff/la_core.toml`
ended in SIGNOFF PASS (DRC, LVS, extraction, the core's noise and its layout fault). `signoff run signoff/logamp.toml`
ended in SIGNOFF OPEN: everything that failed is listed in `signoff/pending` (frames_held, cf_droop and
am_gain_200hz), and its four planted faults were caught. Every row whose bench includes the limiting core runs
on its Magic extraction (capacitance only), with the other blocks from their schematics with junction areas and
estimated wire loads; signoff still prints "on the schematic" beside them. loop_stability, loop_offset,
keeper_stability and cf_frame run the stages and the loop as schematics, and bias_startup and follower_stability
simulate their blocks' schematics alone. Mismatch rows give the worst sample. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conformance, 1 to 100 mV | at most 2 dB | 0.23 | 0.45 | 0.16 | met |
| conformance_mismatch, 10 samples | at most 2 dB | 0.92 | | | met |
| wake, 40 us after enable, worst of six wakes at 10 mV | at most 0.5 dB | 0.164 | 0.167 | 0.290 | met |
| noise, 10 Hz to 10 kHz, input-referred, extracted core | at most 15 uVrms | 7.12 | 7.01 | 7.39 | met |
| active_current | at most 30 uA | 15.3 | | | met |
| sleep_current | at most 20 nA | 0.127 | | | met |
| hold_drift, 600 us | at most 10 mV | | | 0.55 | met |
| model, Verilog-A against transistors at 1, 10 and 100 mV | at most 0.5 dB | 0.353 | 0.383 | 0.299 | met |
| main_typical, AM stimulus, duty-cycled | at most 2 dB | 0.67 | | | met |
| main_corners, 1, 10 and 100 mV, duty-cycled | at most 2 dB | 0.15 | 0.36 | 0.17 | met |
| loop_stability, phase margin | at least 60 deg | 89.4 | 89.6 | 89.2 | met |
| bias_startup | at most 20 us | 1.32 | 1.58 | 1.16 | met |
| seq_bench, failures | 0 | 0 | | | met |
| seq_reset, unknown outputs | 0 | 0 | | | met |
| flow_route, violations | 0 | 0 | | | met |
| flow_setup, worst slack | at least 0 ns | 9.51 | | | met |
| flow_hold, worst slack | at least 0 ns | 0.164 | | | met |
| low_edge (stretch) | at most 0.3 mV | 0.32 | 0.32 | 0.32 | missed, gates nothing |
| fast_wake (stretch) | at most 15 us | 19.4 | 19.4 | 19.4 | missed, gates nothing |
| am_gain_200hz (project) | at least 0.7 | 0.683 | | | pending: out of reach after three attempts |
| loop_offset (project), O5's offset over 31.6, 5 samples | at most 0.1 mV | 0.092 | | | met |
| keeper_stability (project), phase margin | at least 60 deg | 68.5 | 71.9 | 69.6 | met |
| cf_frame (project), C_F per frame, 3 samples | at most 0.02 mV | 0.006 | 0.006 | 0.013 | met |
| frames_held (project), twelve frames at 1 mV, 2 samples | at most 0.5 dB | | | 0.62 | pending: missed in sample 1 |
| conformance_mismatch_ss_cold (project), 5 samples | at most 2 dB | | 1.08 | | met |
| conformance_mismatch_ff_hot (project), 5 samples | at most 2 dB | | | 0.72 | met |
| cf_droop (project), 3 mismatch samples | at most 0.15 mV | 0.353 | 1.24 | 0.53 | pending: missed |
| follower_stability (project), phase margin | at least 60 deg | 89.3 | 89.7 | 89.1 | met |
| envelope_poles (project), slowest held section | at least 1500 Hz | 2255 | 1715 | 3049 | met |
| wake_settled_start (project), twin at the first wake | within 0.5 mV | -0.070 | -0.012 | 0.099 | met |
| seq_reset_awake (project), failures | 0 | 0 | | | met |
| core_noise (la_core.toml), extracted core alone | at most 15 uVrms | 7.16 | 7.04 | 7.45 | met |

The wake row takes the worse of two measured carrier phases and the always-on twin's own ripple over one ripple
period; other carrier phases can read higher. At ff_hot the ripple (0.29 dB) sets it. The fast_wake stretch reads the time at which OUT starts to
track, 19.4 us after enable, because the output is already within 0.5 dB then.

The held samples follow 0.68 of a 200 Hz modulation (am_gain_200hz). Ten sections near 2.4 kHz met the project's
0.7 in simulation, but res_xhigh_po's temperature coefficient, which ngspice drops, would then put the wake row over
its limit at ff_hot, so the poles sit at 2.25 kHz and the row stays open, out of reach after three recorded attempts
(`doc/records/am_gain_200hz_attempt_*.txt`, and the design notes, Held-sample gain against ripple). The plot below, made by `make main` on commit ff9edb2, shows OUT, the fitted
filter model and the input envelope.

![OUT and the input envelope under the AM stimulus](doc/channel_am.png)

The offset store is judged three ways. The store bench (cf_frame) reads C_F's differential change across one sleep
with its hand-over, which is 0.013 mV or less at every corner since the hand-over was shortened and the P plate's
switch got dummies. The frames bench (frames_held) runs twelve duty-cycled frames at 1 mV beside the same channel
awake. Over those twelve frames duty cycling adds at most 0.2 dB to the held output, but in the first mismatch sample
the awake output itself alternates by 1.06 dB between the two carrier half cycles, half of which the row's reference
takes, so the row reads 0.62 dB and is listed (design notes, Held frames under new mismatch draws). The 50-frame
record, made before the hand-over was shortened, stayed within 0.43 dB of the awake output over those 50 frames, with
C_F walking about 0.75 mV a frame at 1 mV, from the sense integrating O5 over opposite carrier half cycles in alternate
windows (design review H9). The store as built walks in continuous duty cycling at 1 mV, is not settled after many
frames, and moves the held output away from the always-on output as it walks, most at ff_hot. cf_droop reads C_F inside the sleep, where the keeper's input device pulls the P plate as VDDA
collapses; a copy of the keeper on the N plate met it at tt and ff_hot but made the held frames alternate more, and
was not kept (design notes, C_F inside the sleep).

Records outside CI are in `doc/`: the power-up acquisition in `powerup.rst`, the crossed corners, the mismatch records, twelve frames at tt and ss_cold and the
50-frame run in `corners.rst`, the carrier-phase sweep in `phase_sweep.rst` and carriers off the centre in
`detuned.rst`. The crossed corners, the phase sweep and the detuned carriers were run on the design before the offset
store was rebuilt and the seventh rectifier added, and have not been run again. A carrier of 1.45 or 1.55 kHz woke
0.80 to 0.90 dB off there, because the window is then not a whole ripple period.

The Verilog-A model (`model/logamp_channel.va`) takes its parameters from block runs that the model bench makes at
each corner, and its records (the transfer curve from 0.1 to 300 mV, the held-sample gain from 50 to 400 Hz, the carrier
phase and carriers from 1.3 to 1.7 kHz) are in `doc/model_*.rst`; those records were made on the six-rectifier model
and have not been made again. Five planted faults are caught on every run: the grounded start-up kick, the doubled
C_E2 and an NMOS-only keeper switch (caught by cf_frame at tt and ss_cold) in circuits, an open resistor in the layout,
and a short settle count in the logic.

`signoff/pending` lists every open item: am_gain_200hz, frames_held and cf_droop, the 50-frame walk,
the detector matching and the CI time, with a 'tool:' row for signoff's "on the schematic" label. The design review,
with the test that covers each finding, is in `doc/design_review.rst`, and the failures met during design are in
`doc/design_notes.rst`.

## Ports

The top cell is `logamp_channel` in `cells/logamp_channel.spice`.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V; feeds the headers, the control buffers and every hold-switch well |
| VSS | ground | |
| INP, INN | input | the sensor, a floating two-terminal source (1 nF piezoelectric cantilever) |
| OUT | output | held envelope, about 0.26 V at 1 mV to 0.69 V at 100 mV at typical, for a 1 pF load |
| SLEEP | input | high: headers off, VBN clamped low |
| ISOLATE | input | high: envelope filter, C_F and input gates cut from their drivers |
| HOLD | input | high: OUT holds |

All three controls low means awake, connected and tracking, which is also the DC operating point of every bench. The
sequencer in `rtl/wake_sequencer.sv` drives them from one enable input and a 1 MHz clock.

| phase | SLEEP | ISOLATE | HOLD | what happens |
|---|---|---|---|---|
| awake after reset | 0 | 0 | 0 | the operating point; nothing is counted while enable stays high |
| waiting | 0 | 0 | 0 | enable has fallen after reset; still connected until enable rises, or N_HANDOVER clocks (1024), then hold |
| counting | 0 | 0 | 0 | enable rose while waiting; N_SETTLE clocks still connected, then the window |
| asleep | 1 | 1 | 1 | headers off, VBN clamped low, every held node isolated |
| settle | 0 | 1 | 1 | enable seen high after the two-flop synchroniser; N_SETTLE clocks (16) |
| window | 0 | 0 | 0 | exactly N_WINDOW clocks (333); enable falling ends it at once |
| hold | 0 | 0 | 1 | first clock after the window |
| isolate | 0 | 1 | 1 | next clock, then asleep, whether enable is still high or not |

The next window needs enable low, then high. OUT tracks from about 19.4 us after enable rises until 351 us, and the
held nodes freeze at the same ripple phase at which the next window reconnects them, so the filter's state carries
from frame to frame. The first window after reset ends at the same count after its enable rise, so the held nodes
start duty cycling at that phase too. N_WINDOW is round(f_clk / (2 f_c)), so a channel for another band takes its own
value. N_SETTLE must cover the reference's start-up (about 1.6 us at ss_cold) and the followers' settling after wake
(about 4 us at ss_cold).

After power-up C_F holds no correction, and OUT is out of conformance until the offset loop has charged it, which
takes up to 357 ms awake at ss_cold (238 ms at tt and 149 ms at ff_hot, to within 0.5 dB at 1 mV, `make powerup` on commit e30afb9).
Keep enable high until then, because the loop runs only in the windows once duty cycling starts.

## Setting up and running

The project needs the SKY130A PDK at `$PDK_ROOT`, ngspice 45 with d_cosim and OSDI, OpenVAF, Icarus Verilog, Magic and netgen,
OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the `signoff` command.
`signoff` is the project's sign-off tool: it runs every bench at every corner, checks the drawn core's DRC and LVS,
simulates its extraction and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To run the main job, the whole channel under the 200 Hz AM stimulus at typical, with a plot of OUT against the input
envelope in `doc/channel_am.png`:

```
python3 -m pip install -r requirements.txt && make main
```

The plot is drawn in every case, and the command exits with status 1 as long as the open row am_gain_200hz misses.

To run the tests (the script tests and the whole sign-off of every configuration in `signoff/`, as CI does):

```
python3 -m pip install -r requirements.txt && make test
```

Records too long for CI are make targets. Each writes its page in `doc/` or its listing in `build/`, misses included.

| target | what it runs | where the result goes |
|---|---|---|
| `make phases` | channel_am and channel_steps at tt with the carrier phase at 0, 45, 90 and 135 degrees | `doc/phase_sweep.rst` |
| `make detuned` | wake and channel_steps at tt with 1.45 and 1.55 kHz carriers | `doc/detuned.rst` |
| `make crossings` | each block's shortest bench at the crossed corners of supply, temperature and passives | `build/crossings`, recorded in `doc/corners.rst` |
| `make frames` | the frames bench, twelve duty-cycled frames at 1 mV, at tt and ss_cold, and at ff_hot with two mismatch samples | `build/frames`, recorded in `doc/corners.rst` |
| `make powerup` | the awake channel from a cold supply at 1 mV at the three corners, until OUT is within 0.5 dB of its settled value | `doc/powerup.rst`, `doc/powerup.png` |
| `make frames50` | the frames bench over 50 frames at ff_hot with two mismatch samples (review finding M1) | `build/frames50`, recorded in `doc/corners.rst` |
| `make stage-op` | every stage's common mode and tail V_DS at the three corners | `doc/stage_op.rst` |
| `make layout`, `make layout-png` | the drawn core, and its picture | `build/layout`, `doc/la_core_layout.png` |
| `make model-params` | the model bench at the three corners, which fits the model's parameters | `build/records_model/params` |
| `make model-records` | on the Verilog-A model: the transfer curve from 0.1 to 300 mV at three corners, the held-sample gain from 50 to 400 Hz, the carrier phase and carriers from 1.3 to 1.7 kHz | `doc/model_transfer.rst`, `doc/model_am_gain.rst`, `doc/model_phase.rst`, `doc/model_carriers.rst`, `doc/records/` |
| `make datasheet-plots` | the datasheet's plots from a finished sign-off run (`DATASHEET_RUN`, default `build/signoff/logamp`) and the model records | `doc/datasheet/` |

The crossed corners and the 50-frame run are defined in `benches/records.toml`, which includes the main configuration.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks, one a bench, the sequencer drive `sequencer.inc`, the configuration of the records, and in `benches/model/` the block and comparison decks of the model bench |
| `layout/` | the Magic script of the drawn core and its picture script |
| `rtl/` | the wake sequencer and its d_cosim wrapper |
| `model/` | the channel's Verilog-A model for OpenVAF |
| `scripts/` | the fits (`logfit.py`, `envfit.py`), the envelope estimate, the model bench and its fits (`model_bench.py`, `model_fit.py`), the model records, the page and datasheet writers (`sweep_page.py`, `stage_op.py`, `datasheet_rows.py`, `datasheet_plots.py`), the logic and flow command benches |
| `flow/` | the OpenROAD configuration of the sequencer |
| `signoff/` | the configurations of the channel and of the drawn core, the copy of the locked limits and the pending list |
| `tests/` | pytest tests of the scripts, the sequencer testbenches and the planted faults |
| `doc/` | the design review, the design notes, the corner records and the pages of the make targets above |
