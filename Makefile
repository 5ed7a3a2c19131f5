BUILD     := build
VLNGGEN   := /usr/local/share/ngspice/scripts/vlnggen
PDK_ROOT  ?= /opt/pdk
CTRL_RTL  := rtl/hustune_ctrl_cosim.sv rtl/hustune_ctrl.sv
COSIM_LIB := $(BUILD)/ctrl/hustune_ctrl.so
LUMPED    := $(BUILD)/lumped/hustune_comp.spice

# Each name is one file under tests/cases, run by the rule for its kind.
SV_TESTS    := ctrl_tb ctrl_reset_tb
SPICE_TESTS := ctrl_cosim
PY_TESTS    := test_measure test_lump_caps test_model_bench test_flow_report
TESTS       ?= $(SV_TESTS) $(SPICE_TESTS) $(PY_TESTS)

.PHONY: all cosim test clean logic logic-reset logic-loop flow tune layout lumped pictures $(addprefix test-,$(TESTS))

all: cosim

# COSIMULATION LIBRARY
# vlnggen names its output after a source ending in .v, so with .sv sources it
# writes .so and _obj_dir, which are renamed here.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(CTRL_RTL)
	rm -rf $(BUILD)/ctrl
	mkdir -p $(BUILD)/ctrl
	cd $(BUILD)/ctrl && ngspice $(VLNGGEN) -- --top-module hustune_ctrl_cosim -Wall \
	    $(addprefix $(CURDIR)/,$(CTRL_RTL)) < /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(BUILD)/ctrl/.so || (cat $(BUILD)/ctrl/vlnggen.log; false)
	mv $(BUILD)/ctrl/.so $@
	mv $(BUILD)/ctrl/_obj_dir $(BUILD)/ctrl/obj

# TESTS
test: $(addprefix test-,$(TESTS))
	@echo "test: $(words $(TESTS)) passed, 0 failed"

$(addprefix test-,$(SV_TESTS)): test-%: tests/cases/%.sv rtl/hustune_ctrl.sv
	mkdir -p $(BUILD)/tests
	iverilog -g2012 -Wall -o $(BUILD)/tests/$* $^
	vvp -n $(BUILD)/tests/$*

$(addprefix test-,$(SPICE_TESTS)): test-%: tests/cases/%.sp $(COSIM_LIB)
	mkdir -p $(BUILD)/tests
	ngspice -b $< > $(BUILD)/tests/$*.log 2>&1 || (cat $(BUILD)/tests/$*.log; false)
	grep -q "^$*: pass" $(BUILD)/tests/$*.log
	@grep "^$*: pass" $(BUILD)/tests/$*.log

$(addprefix test-,$(PY_TESTS)): test-%: tests/cases/%.py
	python3 -m pytest -q $<

clean:
	rm -rf $(BUILD)/ctrl $(BUILD)/tests

# SIGNOFF LOGIC BENCH
# The reset test prints unknown_outputs for the logic_reset row, and the closed loop of the
# controller with the real-number model prints failures for the logic_bench row.
MODEL_SV := model/hustune_channel.sv model/hustune_filter_model.sv model/hustune_pair_model.sv model/hustune_pd_model.sv

logic: logic-reset logic-loop

logic-reset: test-ctrl_reset_tb

logic-loop: tests/cases/loop_tb.sv $(MODEL_SV) rtl/hustune_ctrl.sv
	mkdir -p $(BUILD)/tests
	iverilog -g2012 -Wall -o $(BUILD)/tests/loop_tb $^
	vvp -n $(BUILD)/tests/loop_tb

# CONTROLLER FLOW
# the stock OpenROAD flow on the controller and its power over a simulated tuning, about
# two minutes on two cores
flow:
	flow/run.sh

# MAIN JOB
# the whole channel tuning itself at the typical corner
tune: cosim $(LUMPED)
	signoff sim signoff/hustune.toml tune --corner tt

# RUNS OUTSIDE CI
# Whole-loop mismatch and the crossings, recorded in the README. Each signoff sim draws its
# samples with seeds 1 to N. Run both halves at once with make -j2 mismatch JOBS=4.
JOBS     ?= $(shell nproc)
SWEEPS   := sweeps/sweeps.toml
CROSSING := slow,fast_hot_low,slow_fast_passives,fast_slow_passives
SUPPLY   := typical_low_cold,typical_low_hot,typical_high_cold,typical_high_hot,slow_low_hot,slow_high_cold,slow_high_hot,fast_low_cold,fast_high_cold,fast_hot_low
FIGURES  := ^(code_final|fc_mhz|lag_ns|locked|settle_cycles|retune_counts|d_lead_ns|d_lag_ns|offset_mv|offset_shift_ns|[a-z_]+_deg|tail_margin_mv|sw_overdrive_mv|recovered) =

.PHONY: mismatch mismatch-tt mismatch-ends mismatch-draw crossings crossing-blocks crossing-tune crossing-supply

mismatch: mismatch-tt mismatch-ends
	grep -E "$(FIGURES)" $(BUILD)/sweeps/mismatch_*/spec/tune/*/run.log

mismatch-tt: cosim $(LUMPED)
	signoff sim $(SWEEPS) tune --corner tt --samples 10 -j $(JOBS) --out $(BUILD)/sweeps/mismatch_tt

mismatch-ends: cosim $(LUMPED)
	signoff sim $(SWEEPS) tune --corner slow,fast --samples 5 -j $(JOBS) --out $(BUILD)/sweeps/mismatch_ends

# a second draw of samples at fast, with a seed of its own
SEED ?= 7

mismatch-draw: cosim $(LUMPED)
	signoff sim $(SWEEPS) tune --corner fast --samples 6 --seed $(SEED) -j $(JOBS) --out $(BUILD)/sweeps/mismatch_fast_seed$(SEED)

crossings: crossing-blocks crossing-tune crossing-supply
	grep -E "$(FIGURES)" $(BUILD)/sweeps/crossing_*/spec/*/*/run.log

crossing-blocks: $(LUMPED)
	signoff sim $(SWEEPS) headroom stability startup offset deadzone lag --corner $(CROSSING) --samples 0 -j $(JOBS) --out $(BUILD)/sweeps/crossing_blocks

crossing-tune: cosim $(LUMPED)
	signoff sim $(SWEEPS) tune --corner slow_fast_passives,fast_slow_passives -j $(JOBS) --out $(BUILD)/sweeps/crossing_tune

# the tune bench at both supply ends and both temperature ends of tt, ss and ff, each with its
# corner's passives; the nominal runs of make mismatch at slow and fast are the other two
crossing-supply: cosim $(LUMPED)
	signoff sim $(SWEEPS) tune --corner $(SUPPLY) -j $(JOBS) --out $(BUILD)/sweeps/crossing_supply

# MODEL SWEEPS
# model-runs runs the model bench at the three corners; model-sweep runs 601 starts from 7 to
# 13 MHz on the figures of each corner's run, which MODEL_RUNS may point at another run's.
MODEL_RUNS ?= $(BUILD)/sweeps/model/spec/model
STARTS     ?= 601

.PHONY: model-runs model-sweep datasheet-plots

model-runs: cosim $(LUMPED)
	signoff sim signoff/hustune.toml model --corner tt,slow,fast -j 3 --out $(BUILD)/sweeps/model

model-sweep:
	for corner in tt slow fast; do \
	  python3 scripts/model_bench.py --sweep $(MODEL_RUNS)/$$corner/params.txt --starts $(STARTS) \
	    --out $(BUILD)/sweeps/model_long/$$corner || exit 1; \
	done

# DATASHEET PLOTS
# VALUES is the values.csv of a run that holds the dead-zone rows, such as a whole signoff run's
VALUES ?= $(BUILD)/signoff/hustune/spec/values.csv

datasheet-plots:
	python3 scripts/datasheet_plots.py --model $(MODEL_RUNS) --values $(VALUES) \
	  --sweeps $(BUILD)/sweeps/model_long --out doc

# LAYOUT
# Redrawn on every call, since a fault build must redraw from a patched script.
LAYOUT_CELLS := hustune_pd hustune_comp
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p $(BUILD)/gds
	for cell in $(LAYOUT_CELLS); do \
	  rm -f $(BUILD)/gds/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > $(BUILD)/gds/$$cell.log 2>&1 \
	    && test -s $(BUILD)/gds/$$cell.gds || { cat $(BUILD)/gds/$$cell.log; exit 1; }; \
	done

# THE COMPARATOR'S SIMULATED NETLIST
# signoff's extraction of the drawn comparator, with coupling capacitors under 0.2 fF moved
# to ground on both their nodes and parallel fingers merged into one instance each
# (scripts/lump_caps.py says why). The channel's benches
# simulate this netlist through the comparator's extracted key in signoff/hustune.toml.
lumped: layout
	signoff extract signoff/hustune_comp.toml hustune_comp
	mkdir -p $(BUILD)/lumped
	python3 scripts/lump_caps.py $(BUILD)/extracted/hustune_comp.spice $(LUMPED)

# Targets that simulate the channel need the netlist, so a fresh tree draws and extracts the
# comparator once, and again when its drawing, schematic or the lumping script changes.
$(LUMPED): layout/hustune_comp.tcl layout/wires.tcl cells/hustune_comp.spice scripts/lump_caps.py
	$(MAKE) lumped

# PICTURES
# the layout pictures committed in doc/, from the GDS that make layout writes
pictures: layout
	for cell in $(LAYOUT_CELLS); do \
	  klayout -zz -r scripts/layout_png.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done
