# surewake-logamp build

IVERILOG ?= iverilog

BUILD := build/rtl
RTL := rtl/wake_sequencer.sv
COSIM := $(BUILD)/wake_sequencer.vvp
RESET_TB := $(BUILD)/seq_reset_tb.vvp
BENCH_TB := $(BUILD)/seq_bench_tb.vvp

.PHONY: all test main phases stage-op seq-reset seq-bench flow clean

all: $(COSIM) $(RESET_TB) $(BENCH_TB)

$(COSIM): $(RTL) rtl/wake_sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s wake_sequencer_cosim -o $@ $^

# Build a shorter settle for the fast wake-up (make build/rtl/wake_sequencer_n11.vvp)
$(BUILD)/wake_sequencer_n%.vvp: $(RTL) rtl/wake_sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s wake_sequencer_cosim \
		-Pwake_sequencer_cosim.N_SETTLE=$* -o $@ $^

$(RESET_TB): $(RTL) tests/rtl/seq_reset_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s seq_reset_tb -o $@ $^

seq-reset:
	scripts/seq_reset.sh

$(BENCH_TB): $(RTL) tests/rtl/channel_model.sv tests/rtl/seq_bench_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s seq_bench_tb -o $@ $^

seq-bench:
	scripts/seq_bench.sh

# The stock OpenROAD flow on the sequencer (work in build/flow/, config in flow/)
flow:
	scripts/flow.sh

# Run the script tests and the whole sign-off; only a last line of SIGNOFF PASS is signed off
test: all
	python3 -m pytest -q tests
	signoff run signoff/logamp.toml

# Run the channel under the 200 Hz AM stimulus at typical and plot OUT against the input envelope
# signoff sim exits 1 while a row of the bench misses (am_gain_200hz is open), so draw the plot
# from the record first and then return that status.
main: all
	status=0; signoff sim signoff/logamp.toml channel_am --corner tt --out build/main || status=$$?; \
	python3 scripts/envfit.py --am-phase -90 --plot doc/channel_am.png \
		build/main/spec/channel_am/tt/am.txt && exit $$status

# Step the carrier phase over a ripple period at typical and write doc/phase_sweep.rst (about 30 minutes)
phases: all
	python3 scripts/phase_sweep.py

# List every stage's common mode and tail V_DS at the three corners in doc/stage_op.rst
STAGE_OP := build/stage_op

stage-op:
	mkdir -p $(STAGE_OP)
	signoff sim signoff/logamp.toml stage_op --corner tt,ss_cold,ff_hot -j 1 \
		--out $(STAGE_OP)/run > $(STAGE_OP)/listing.txt || { cat $(STAGE_OP)/listing.txt; exit 1; }
	cat $(STAGE_OP)/listing.txt
	python3 scripts/stage_op.py $(STAGE_OP)/listing.txt doc/stage_op.rst

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
