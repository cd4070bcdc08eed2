# surewake-logamp build

IVERILOG ?= iverilog
OPENVAF ?= openvaf

BUILD := build/rtl
RTL := rtl/wake_sequencer.sv
COSIM := $(BUILD)/wake_sequencer.vvp
RESET_TB := $(BUILD)/seq_reset_tb.vvp
BENCH_TB := $(BUILD)/seq_bench_tb.vvp
LAYOUT := build/layout
GDS := $(LAYOUT)/la_core.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test main phases detuned frames frames50 powerup crossings stage-op datasheet-plots datasheet-rows seq-reset seq-bench flow clean
.PHONY: model-params model-records model-transfer model-am-gain model-phase model-carriers

OSDI := build/model/logamp_channel.osdi

all: $(COSIM) $(RESET_TB) $(BENCH_TB) $(OSDI)

# Compile the channel's Verilog-A model for ngspice
$(OSDI): model/logamp_channel.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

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

# Run the script tests and the whole sign-off of every configuration in signoff/
# Only a last line of SIGNOFF PASS is signed off. Every configuration runs even when one fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all $(GDS)
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# Run the channel under the 200 Hz AM stimulus at typical and plot OUT against the input envelope
# signoff sim exits 1 while a row of the bench misses (am_gain_200hz is open), so draw the plot
# from the record first and then return that status.
main: all $(GDS)
	status=0; signoff sim signoff/logamp.toml channel_am --corner tt --out build/main || status=$$?; \
	python3 scripts/envfit.py --poles 10 --am-phase -90 --plot doc/channel_am.png \
		--carrier-file build/main/spec/channel_am/tt/carrier.txt \
		build/main/spec/channel_am/tt/am.txt && exit $$status

# Step the carrier phase over a ripple period at typical and write doc/phase_sweep.rst
# signoff sim exits 1 while a swept row misses, and the page records misses too, so its status
# is printed and the page is written from whatever values the runs left.
SWEEP_RUN = $(shell date +%Y-%m-%d), commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

phases: all $(GDS)
	status=0; signoff sim signoff/logamp.toml channel_am channel_steps --corner tt \
		--at carrier_phase=0,45,90,135 -j 4 --out build/phases || status=$$?; \
	echo "phases: signoff sim exit $$status"; \
	python3 scripts/sweep_page.py phases build/phases/spec/values.csv doc/phase_sweep.rst \
		--run "make phases ($(SWEEP_RUN))"

# Run wake and channel_steps at typical with carriers off the centre and write doc/detuned.rst
detuned: all $(GDS)
	status=0; signoff sim signoff/logamp.toml wake channel_steps --corner tt \
		--at carrier_hz=1450,1550 -j 4 --out build/detuned || status=$$?; \
	echo "detuned: signoff sim exit $$status"; \
	python3 scripts/sweep_page.py detuned build/detuned/spec/values.csv doc/detuned.rst \
		--run "make detuned ($(SWEEP_RUN))"

# Run twelve duty-cycled frames at 1 mV at tt and ss_cold, and at ff_hot with two mismatch samples
# Both runs are made even when the first misses, and either miss ends the target with status 1.
FRAMES_CONFIG ?= signoff/logamp.toml

frames: all $(GDS)
	status=0; \
	signoff sim $(FRAMES_CONFIG) frames --corner tt,ss_cold --samples 0 -j 2 --out build/frames/corners || status=1; \
	signoff sim $(FRAMES_CONFIG) frames --corner ff_hot --samples 2 -j 2 --out build/frames/mismatch || status=1; \
	exit $$status

# Run the frames bench over 50 frames at ff_hot with two mismatch samples, the fewest that signoff draws
frames50: all $(GDS)
	signoff sim benches/records.toml frames50 --corner ff_hot --samples 2 -j 2 --out build/frames50

# Run the awake channel from a cold supply at 1 mV at the three corners and write doc/powerup.rst
# Each corner simulates 452 ms, which took 28 minutes on one core.
powerup: all $(GDS)
	@echo "powerup: tt, ss_cold and ff_hot at once, about 30 minutes on three cores"
	signoff sim benches/records.toml powerup --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/powerup
	python3 scripts/powerup.py page build/powerup/spec/powerup --name "make powerup ($(SWEEP_RUN))"

# Run each block's shortest bench at the crossed corners of the supply, temperature and passives
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh

crossings: all $(GDS)
	signoff sim benches/records.toml startup loop envelope noise hold supply stage_op conformance \
		--corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings

# List every stage's common mode and tail V_DS at the three corners in doc/stage_op.rst
STAGE_OP := build/stage_op

stage-op: $(GDS)
	mkdir -p $(STAGE_OP)
	signoff sim signoff/logamp.toml stage_op --corner tt,ss_cold,ff_hot -j 1 \
		--out $(STAGE_OP)/run > $(STAGE_OP)/listing.txt || { cat $(STAGE_OP)/listing.txt; exit 1; }
	cat $(STAGE_OP)/listing.txt
	python3 scripts/stage_op.py $(STAGE_OP)/listing.txt doc/stage_op.rst

# Draw the datasheet's plots into doc/datasheet/ from a finished sign-off run
# DATASHEET_RUN may list several folders: the first that holds a bench at a corner is used.
# DATASHEET_NAME names the commit and the run in every caption (set below with the rows).
DATASHEET_RUN ?= build/signoff/logamp

datasheet-plots:
	python3 scripts/datasheet_plots.py --name "$(DATASHEET_NAME)" $(addprefix --run ,$(DATASHEET_RUN))

# Write the datasheet's row table from the runs of both configurations; name the run in DATASHEET_NAME
DATASHEET_SIGNOFF ?= build/signoff
DATASHEET_NAME ?= the sign-off run of commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

datasheet-rows:
	python3 scripts/datasheet_rows.py doc/datasheet.md \
		--config signoff/logamp.toml --config signoff/la_core.toml \
		--values $(DATASHEET_SIGNOFF)/logamp/spec/values.csv \
		--values $(DATASHEET_SIGNOFF)/la_core/spec/values.csv --run "$(DATASHEET_NAME)"

# Make the Verilog-A model's records outside CI and write their pages and tables in doc/
# Each record first reruns the model bench that fits the parameters (signoff sim ... model, in
# build/records_model/params) when the model, its bench or the cells changed, and model-params
# reruns it always. A failed simulation or fit, or a parameters' run that did not pass, ends
# the record with exit 1 after its page is written. A missed limit is stated on the page.
MODEL_RECORDS := model-transfer model-am-gain model-phase model-carriers

model-params: $(OSDI) $(COSIM) $(GDS)
	python3 scripts/model_records.py params

model-records: $(OSDI) $(COSIM) $(GDS)
	python3 scripts/model_records.py $(MODEL_RECORDS:model-%=%)

$(MODEL_RECORDS): $(OSDI) $(COSIM) $(GDS)
	python3 scripts/model_records.py $(@:model-%=%)

$(BUILD):
	mkdir -p $@

# Draw la_core with Magic's device generators into build/layout/, and its picture in doc/

.PHONY: layout layout-png
# layout always redraws; the other targets draw only when the script is newer than the GDS
layout:
	rm -f $(GDS)
	$(MAKE) --no-print-directory $(GDS)

$(GDS): layout/la_core.tcl
	@test -f "$(MAGICRC)" || { echo "layout: no Magic setup at '$(MAGICRC)' (is PDK_ROOT set?)"; exit 1; }
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/la_core.gds $(LAYOUT)/la_core.mag
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/la_core.tcl \
		< /dev/null > la_core.log 2>&1 || { grep -i "la_core\|error" la_core.log | tail -n 20; exit 1; }
	@grep "^la_core:" $(LAYOUT)/la_core.log
	@grep -q "^la_core: bounding box" $(LAYOUT)/la_core.log && test -s $(LAYOUT)/la_core.gds || \
		{ echo "layout: Magic stopped before writing la_core.gds; see $(LAYOUT)/la_core.log"; exit 1; }

layout-png: $(GDS)
	klayout -zz -r layout/la_core_png.py -rd gds=$(LAYOUT)/la_core.gds -rd png=doc/la_core_layout.png

clean:
	rm -rf $(BUILD)
