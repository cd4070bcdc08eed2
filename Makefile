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
	awk -v date="$$(date +%Y-%m-%d)" "$$STAGE_OP_DOC" $(STAGE_OP)/listing.txt > $(STAGE_OP)/stage_op.rst
	mv $(STAGE_OP)/stage_op.rst doc/stage_op.rst
	@echo "stage-op: doc/stage_op.rst written"

# Page writer for stage-op: fails on a missing corner or figure
define STAGE_OP_DOC
/^stage_op [a-z_]+: / {
    corner = substr($$2, 1, length($$2) - 1)
    order[++corners] = corner
    count = split(substr($$0, index($$0, ": ") + 2), pairs, ", ")
    for (i = 1; i <= count; i++) {
        split(pairs[i], field, "=")
        value[corner, field[1]] = field[2]
    }
}

function need(corner, name) {
    if (!((corner, name) in value) || value[corner, name] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/) {
        print "stage-op: no figure " name " at " corner " in the listing" > "/dev/stderr"
        failed = 1
        exit 1
    }
    return value[corner, name] + 0
}

function row(label, text) {
    printf "   * - %s\n", label
    for (c = 1; c <= corners; c++) printf "     - %s\n", text[c]
}

function header(first) {
    print "   :header-rows: 1"
    print ""
    printf "   * - %s\n", first
    for (c = 1; c <= corners; c++) printf "     - %s\n", order[c]
}

END {
    if (failed) exit 1
    if (corners != 3) {
        print "stage-op: expected 3 corners in the listing, found " corners > "/dev/stderr"
        exit 1
    }
    for (c = 1; c <= corners; c++) {
        need(order[c], "vdda_v"); need(order[c], "vcm_v"); need(order[c], "cm_spread_mv")
        for (k = 1; k <= 5; k++) {
            need(order[c], "o" k "_cm_v"); need(order[c], "o" k "_vcm_mv")
            need(order[c], "tail" k "_vds_v")
        }
    }

    print "Stage operating point"
    print "====================="
    print ""
    print "Every stage is a resistor-loaded NMOS pair whose R_CM sets the output common mode"
    print "about 0.6 V below VDDA, and VCM is a replica of that level which biases the stage 1"
    print "gates through R_IN. Stage 2 has its own R_CM, because the offset loop's auxiliary"
    print "pair draws its current through stage 2's loads. The common modes of the five stages"
    print "must lie within 20 mV of each other, so that the tails and the rectifiers keep their"
    print "headroom at ss_cold."
    print ""
    print "The testbench ``benches/stage_op.sp`` takes the operating point of the awake channel"
    print "with the sensor source at zero behind its 1 nF. It prints the output common mode of"
    print "every stage (the mean of P and N, oK_cm_v), its difference from VCM (oK_vcm_mv), the"
    print "spread of the five (cm_spread_mv) and every tail's V_DS (tailK_vds_v). No sign-off"
    print "row reads these figures."
    print ""
    print "Running the listing"
    print "-------------------"
    print ""
    print "You regenerate this page with ``make stage-op``, which runs::"
    print ""
    print "    signoff sim signoff/logamp.toml stage_op --corner tt,ss_cold,ff_hot -j 1 \\"
    print "        --out build/stage_op/run"
    print ""
    print "and writes the figures that it prints into the tables below. The raw listing is kept"
    print "in ``build/stage_op/listing.txt``."
    print ""
    print "Results"
    print "-------"
    print ""
    print "The listing below was run on " date " with ``make stage-op``, on the schematic."
    print ""
    print ".. list-table:: Output common mode in V, with its difference from VCM in mV"
    header("Node")
    for (c = 1; c <= corners; c++) text[c] = sprintf("%.4f", need(order[c], "vdda_v"))
    row("VDDA", text)
    for (c = 1; c <= corners; c++) text[c] = sprintf("%.4f", need(order[c], "vcm_v"))
    row("VCM", text)
    for (k = 1; k <= 5; k++) {
        for (c = 1; c <= corners; c++)
            text[c] = sprintf("%.4f (%+.1f)", need(order[c], "o" k "_cm_v"), need(order[c], "o" k "_vcm_mv"))
        row("O" k, text)
    }
    for (c = 1; c <= corners; c++) text[c] = sprintf("%.1f mV", need(order[c], "cm_spread_mv"))
    row("Spread of O1 to O5", text)
    print ""
    print ".. list-table:: Tail V_DS in V"
    header("Stage")
    for (k = 1; k <= 5; k++) {
        for (c = 1; c <= corners; c++) text[c] = sprintf("%.3f", need(order[c], "tail" k "_vds_v"))
        row(k, text)
    }
    print ""

    inside = 0; outside = 0
    for (c = 1; c <= corners; c++) {
        spread = need(order[c], "cm_spread_mv")
        if (spread <= 20) within[++inside] = order[c]
        else above[++outside] = sprintf("%s (%.1f mV)", order[c], spread)
        worst = 1
        for (k = 2; k <= 5; k++)
            if (need(order[c], "o" k "_vcm_mv") ^ 2 > need(order[c], "o" worst "_vcm_mv") ^ 2) worst = k
        farthest[c] = sprintf("stage %d at %s (%+.1f mV)", worst, order[c], need(order[c], "o" worst "_vcm_mv"))
    }
    if (outside == 0) print "The spread is within 20 mV at every corner."
    else if (inside == 0) print "The spread is above 20 mV at every corner: " joined(above, outside) "."
    else print "The spread is within 20 mV at " joined(within, inside) ", and above it at " joined(above, outside) "."
    print "The stage farthest from VCM is"
    print joined(farthest, corners) "."
}

function joined(items, count,    i, text) {
    text = items[1]
    for (i = 2; i <= count; i++) text = text (i == count ? " and " : ", ") items[i]
    return text
}
endef
export STAGE_OP_DOC

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
