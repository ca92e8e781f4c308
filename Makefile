# picramp build and test targets

RTL := rtl/picramp_sync.sv rtl/picramp_unit_decoder.sv rtl/picramp_sequencer.sv rtl/picramp_capture.sv rtl/picramp_cal.sv rtl/picramp_ctrl.sv
PAIR_RTL := $(RTL) rtl/picramp_ctrl_pair.sv
COSIM_DIR := build/cosim
comma := ,
RTL_TEST_DIR := build/tests/rtl
VERILATOR_FLAGS := --build-jobs 1 -Wall -Wno-DECLFILENAME

.PHONY: all setup test pytest convert crossings search flow model-cases plots cosim test-rtl test-rtl-slow test-cosim lint-rtl synth-rtl layout netlists

all: cosim

# Everything CI runs. signoff prints its verdict last; SIGNOFF OPEN passes with the open items listed.
test: setup cosim layout pytest test-rtl test-cosim
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/picramp_comparator.toml
	signoff run signoff/picramp.toml

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest:
	python3 -m pytest -q tests

# Calibration from reset and one 50 mV conversion of the whole macro at typical, on transistors with the
# drawn comparator
convert: setup cosim layout
	mkdir -p build
	signoff sim signoff/picramp.toml selfcal --corner tt --out build/convert > build/convert.log \
		|| { tail -20 build/convert.log; exit 1; }
	@grep -E "^selfcal tt:" build/convert.log | tr ',' '\n' | grep -E "trim_word|cal_time_us|code_50mv"

# Each block's shortest benches at the crossings outside the three corners, and the column, ramp and model
# benches hot at 1.62 V with the slow PMOS, one thread each; not in CI
CROSSINGS := ss_cold_typical_rc,ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc,fs_hot_low_supply_high_rc,fs_hot_low_supply_low_rc
COLUMN_CROSSINGS := fs_hot_low_supply_high_rc,fs_hot_low_supply_low_rc

crossings: cosim layout
	mkdir -p build
	status=0; signoff sim -j 4 signoff/picramp_crossings.toml startup azloop headroom noise offset trimstep \
		power --corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log || status=$$?; \
	cat build/crossings.log; \
	signoff sim -j 6 signoff/picramp_crossings.toml column ramp model --corner $(COLUMN_CROSSINGS) \
		--samples 0 --out build/crossings_column > build/crossings_column.log || status=$$?; \
	cat build/crossings_column.log; exit $$status

cosim: $(COSIM_DIR)/picramp_ctrl_cosim.so $(COSIM_DIR)/picramp_conv_cosim.so $(COSIM_DIR)/picramp_pair_cosim.so

# Output ports of each wrapper as vlnggen must list them (name,msb,lsb). Its shim strings the
# outputs together in the order of outputs.h, which the d_cosim node lists in benches/lib follow.
COSIM_OUTPUTS_picramp_ctrl_cosim := out,24,0 units3,31,0 units2,31,0 units1,31,0 units0,31,0
COSIM_OUTPUTS_picramp_conv_cosim := out,17,0
COSIM_OUTPUTS_picramp_pair_cosim := out,27,0

# vlnggen names its output after the first source ending in .v. Ours end in .sv, so it writes
# .so into the working directory, which we rename.
$(COSIM_DIR)/%.so: rtl/cosim/%.sv $(RTL)
	rm -rf $@ $(COSIM_DIR)/$*
	mkdir -p $(COSIM_DIR)/$*
	cd $(COSIM_DIR)/$* && ngspice vlnggen -- $(VERILATOR_FLAGS) --top-module $* \
		$(addprefix ../../../,$< $(RTL)) > vlnggen.log 2>&1
	test -n "$(COSIM_OUTPUTS_$*)"
	listed="$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(COSIM_DIR)/$*/_obj_dir/outputs.h | xargs)"; \
	test "$$listed" = "$(COSIM_OUTPUTS_$*)" \
		|| { echo "$*: vlnggen lists outputs '$$listed', expected '$(COSIM_OUTPUTS_$*)'"; exit 1; }
	mv $(COSIM_DIR)/$*/.so $@

test-rtl: lint-rtl synth-rtl $(RTL_TEST_DIR)/picramp_ctrl_tb.vvp
	vvp -n -N $(RTL_TEST_DIR)/picramp_ctrl_tb.vvp

# The same tests with the slowest vtop (150 ns) and comparator (300 ns) that are allowed.
test-rtl-slow: $(RTL_TEST_DIR)/picramp_ctrl_tb.vvp
	vvp -n -N $(RTL_TEST_DIR)/picramp_ctrl_tb.vvp +precharge_tau=150 +comp_delay=300

$(RTL_TEST_DIR)/picramp_ctrl_tb.vvp: tests/rtl/picramp_ctrl_tb.sv $(PAIR_RTL)
	mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ tests/rtl/picramp_ctrl_tb.sv $(PAIR_RTL)

lint-rtl:
	verilator --lint-only $(VERILATOR_FLAGS) --top-module picramp_ctrl $(RTL)
	verilator --lint-only $(VERILATOR_FLAGS) --top-module picramp_ctrl_cosim \
		rtl/cosim/picramp_ctrl_cosim.sv $(RTL)
	verilator --lint-only $(VERILATOR_FLAGS) --top-module picramp_conv_cosim \
		rtl/cosim/picramp_conv_cosim.sv $(RTL)
	verilator --lint-only $(VERILATOR_FLAGS) --top-module picramp_pair_cosim \
		rtl/cosim/picramp_pair_cosim.sv $(RTL)
	verilator --lint-only $(VERILATOR_FLAGS) --top-module picramp_ctrl_pair $(PAIR_RTL)

synth-rtl:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/picramp_ctrl.log \
		-p "read_slang $(RTL); synth -top picramp_ctrl; check -assert"
	TMPDIR=/tmp yosys -q -l build/synth/picramp_ctrl_pair.log \
		-p "read_slang $(PAIR_RTL); synth -top picramp_ctrl_pair; check -assert"

test-cosim: cosim
	mkdir -p build/tests/smoke
	ngspice -b tests/smoke/picramp_conv_smoke.spice > build/tests/smoke/picramp_conv_smoke.log 2>&1 \
		|| { tail -5 build/tests/smoke/picramp_conv_smoke.log; exit 1; }
	grep -E "^(PASS|FAIL)" build/tests/smoke/picramp_conv_smoke.log
	! grep -q "^FAIL" build/tests/smoke/picramp_conv_smoke.log
	grep -q "^PASS" build/tests/smoke/picramp_conv_smoke.log
	ngspice -b tests/smoke/picramp_ctrl_smoke.spice > build/tests/smoke/picramp_ctrl_smoke.log 2>&1 \
		|| { tail -5 build/tests/smoke/picramp_ctrl_smoke.log; exit 1; }
	grep -E "^(PASS|FAIL)" build/tests/smoke/picramp_ctrl_smoke.log
	! grep -q "^FAIL" build/tests/smoke/picramp_ctrl_smoke.log
	grep -q "^PASS" build/tests/smoke/picramp_ctrl_smoke.log
	ngspice -b tests/smoke/picramp_pair_smoke.spice > build/tests/smoke/picramp_pair_smoke.log 2>&1 \
		|| { tail -5 build/tests/smoke/picramp_pair_smoke.log; exit 1; }
	grep -E "^(PASS|FAIL)" build/tests/smoke/picramp_pair_smoke.log
	! grep -q "^FAIL" build/tests/smoke/picramp_pair_smoke.log
	grep -q "^PASS" build/tests/smoke/picramp_pair_smoke.log

# Comparator core layout from the kit's device generators. Magic exits 0 even when the script fails, so the
# target checks that a fresh GDS was written without CIF errors.
layout:
	mkdir -p build/layout
	rm -f build/layout/picramp_comparator.gds
	(echo "source layout/picramp_comparator.tcl"; echo "quit -noprompt") | magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > build/layout/picramp_comparator.log 2>&1
	test -s build/layout/picramp_comparator.gds
	! grep -q "problems occurred" build/layout/picramp_comparator.log

# The control through the stock OpenROAD flow on sky130hd, as the flow bench runs it
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=build/flow python3 benches/flow.py

# The ramp's 127 trim units and the benches' unit-line drivers are typed by a script; the test suite checks that the
# committed files match it.
netlists:
	python3 spice/picramp_ramp.py

# The model's parameter files at the three corners, which the logic bench reads from tests/cases. Each is the
# model bench's own file, with a first line that names this target.
MODEL_CORNERS := tt ss_cold ff_hot

model-cases: cosim layout
	signoff sim -j 3 signoff/picramp.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) \
		--out build/model_cases > build/model_cases.log
	for corner in $(MODEL_CORNERS); do \
		{ echo "# generated by make model-cases from the model bench at $$corner; do not edit"; \
		  cat build/model_cases/spec/model/$$corner/model.params; } > tests/cases/model_$$corner.params; \
	done

# The datasheet's plots, from the last `signoff run signoff/picramp.toml` in build/signoff/picramp
plots: setup
	python3 -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	python3 doc/plot_datasheet.py

# Corner-aware sizing search of the comparator and the ramp sink, outside CI. It writes search/record.csv.
SEARCH_JOBS ?= 8
SEARCH_BUDGET ?= 2000
search: setup
	python3 -m search.run -j $(SEARCH_JOBS) --budget $(SEARCH_BUDGET)
