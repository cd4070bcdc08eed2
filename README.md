# surewake-logamp

surewake-logamp is a power-gated, five-stage subthreshold logarithmic amplifier channel on SKY130, a hard macro for the
sound processor of a fully implantable cochlear implant. It converts the envelope of a 1.5 kHz carrier from 1 to
100 mV peak into a held output voltage that follows the log of the input, about 13 mV/dB at typical. A sequencer powers
the channel for 400 us of every 1 ms frame. In the 600 us of sleep the channel draws tens of picoamps, and its envelope
filter, offset-loop filter and input gates keep their charge behind switches, so the channel wakes into the envelope
it left and no loop has to settle again.

```
 INP ─┬─[R_IN]─ VCM            ┌──────────── offset loop (C_F held in sleep) ◄───────────┐
 INN ─┴─[R_IN]─ VCM            ▼                                                          │
      │   ┌────────┐ O1 ┌────────┐ O2 ┌────────┐ O3 ┌────────┐ O4 ┌────────┐ O5 ──────────┘
      └──►│stage 1 │───►│stage 2 │───►│stage 3 │───►│stage 4 │───►│stage 5 │
          └────────┘    └────────┘    └────────┘    └────────┘    └────────┘
 IN ─► rect 6 (degenerated top end)
 IN ─► rect 1    O1 ─► rect 2   O2 ─► rect 3   O3 ─► rect 4   O4 ─► rect 5
            └──────────┴─────────────┴──────┬───────┴──────────────┘
                               SUM ─[S]─ E1 (R_SUM, C_E1) ─[R_E2, S]─ ENV (C_E2) ─[S_TH]─ OUT (C_H ∥ 1 pF)
 bias_ref: PMOS headers, beta multiplier, start-up          wake_sequencer: enable ─► SLEEP, ISOLATE, HOLD
```

## Results

RESULTS_TABLE

## Ports

The top cell is `logamp_channel` in `cells/logamp_channel.spice`.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V; feeds the headers, the control buffers and every hold-switch well |
| VSS | ground | |
| INP, INN | input | the sensor, a floating two-terminal source (1 nF piezoelectric cantilever) |
| OUT | output | held envelope, about 0.15 V at 1 mV to 0.65 V at 100 mV at typical, for a 1 pF load |
| SLEEP | input | high: headers off, VBN clamped low |
| ISOLATE | input | high: envelope filter, C_F and input gates cut from their drivers |
| HOLD | input | high: OUT holds |

All three controls low means awake, connected and tracking, which is also the DC operating point of every bench. The
sequencer in `rtl/wake_sequencer.sv` drives them from one enable input and a 1 MHz clock.

| phase | SLEEP | ISOLATE | HOLD |
|---|---|---|---|
| reset, run | 0 | 0 | 0 |
| hold (first clock after enable falls) | 0 | 0 | 1 |
| isolate (next clock) | 0 | 1 | 1 |
| asleep (next clock) | 1 | 1 | 1 |
| settle (enable seen high, N_SETTLE = 16 clocks) | 0 | 1 | 1 |

## Setting up and running

The project needs the SKY130A PDK at `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, OpenROAD-flow-scripts at
`$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's
sign-off tool: it runs every bench at every corner and holds each figure to the specification's limits. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To run the main job, the whole channel under the 200 Hz AM stimulus at typical, with a plot of OUT against the input
envelope in `doc/channel_am.png`:

```
python3 -m pip install -r requirements.txt && make main
```

To run the tests (the script tests and the whole sign-off, as CI does):

```
python3 -m pip install -r requirements.txt && make test
```

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks, one a bench, and the sequencer drive `sequencer.inc` |
| `rtl/` | the wake sequencer and its d_cosim wrapper |
| `scripts/` | `logfit.py` (log-law fit), `envfit.py` (duty-cycled envelope fit), the logic and flow command benches |
| `flow/` | the OpenROAD configuration of the sequencer |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest tests of the scripts, the sequencer testbenches and the planted faults |
| `doc/` | the design review and the design notes |
