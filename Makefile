PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG := signoff/nictherm.toml

.PHONY: all rtl model logic-build logic-bench tables check-tables test unit logic demo signoff draw layout clean crossings area otrim flow records timeout-case

all: rtl model logic-build

rtl: build/rtl/ctrl.vvp build/rtl/ctrl_vl.so

build/rtl/ctrl.vvp: rtl/ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s ctrl -o $@ $<

# vlnggen refuses to run beside an earlier build's headers, so it works in a fresh folder
build/rtl/ctrl_vl.so: rtl/ctrl.sv benches/ctrl_vl.v
	@rm -rf build/rtl/vl && mkdir -p build/rtl/vl
	cp benches/ctrl_vl.v rtl/ctrl.sv build/rtl/vl/
	cd build/rtl/vl && ngspice vlnggen ctrl_vl.v ctrl.sv > vlnggen.log 2>&1
	test -s build/rtl/vl/ctrl_vl.so
	cp build/rtl/vl/ctrl_vl.so $@

# real-number model of the front end with the controller, one start a run
VERILATOR ?= verilator
MODEL_SOURCES := model/model_params.sv model/ladder.sv model/gen.sv model/core.sv model/osc.sv \
	model/nictherm_model.sv
VERILATOR_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style -O2

model: build/model/model_run

build/model/model_run: $(MODEL_SOURCES) model/model_run.sv rtl/ctrl.sv
	@rm -rf build/model/model_run.obj && mkdir -p build/model
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module model_run --Mdir build/model/model_run.obj \
		-o model_run $^ > build/model/model_run.log 2>&1 || { cat build/model/model_run.log; exit 1; }
	cp build/model/model_run.obj/model_run $@

# controller bench around the model, and the controller's reset test
LOGIC_BENCHES := build/model/logic_tb build/rtl/logic_reset.vvp

logic-build: $(LOGIC_BENCHES)

build/model/logic_tb: $(MODEL_SOURCES) benches/logic_tb.sv rtl/ctrl.sv
	@rm -rf build/model/logic_tb.obj && mkdir -p build/model
	$(VERILATOR) $(VERILATOR_FLAGS) -j 2 --top-module logic_tb --Mdir build/model/logic_tb.obj \
		-o logic_tb $^ > build/model/logic_tb.log 2>&1 || { cat build/model/logic_tb.log; exit 1; }
	cp build/model/logic_tb.obj/logic_tb $@

build/rtl/logic_reset.vvp: rtl/ctrl.sv benches/logic_reset_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s logic_reset_tb -o $@ $^

logic-bench: $(LOGIC_BENCHES)
	$(PYTHON) -m nictherm.logic

build/rtl/ctrl_tb.vvp: rtl/ctrl.sv tests/ctrl_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s ctrl_tb -o $@ $^

tables:
	$(PYTHON) scripts/gmid.py --out tables

# the committed tables must be what the generator makes from the installed kit
check-tables:
	$(PYTHON) scripts/gmid.py --out build/tables
	diff -q build/tables/gmid_nmos_tt.csv tables/gmid_nmos_tt.csv
	diff -q build/tables/gmid_pmos_tt.csv tables/gmid_pmos_tt.csv

unit:
	$(PYTHON) -m pytest -q tests

logic: build/rtl/ctrl_tb.vvp
	$(VVP) -n $<

test: rtl check-tables unit logic

# the system bench simulates the extracted core, so the demo draws it first
demo: rtl layout
	signoff sim -j 2 $(CONFIG) system --corner tt --out build/demo
	$(PYTHON) -m nictherm.demo build/demo

signoff: rtl
	signoff run $(CONFIG)

# the tests' time-out case, outside CI: a cal_skip conversion at tt on a bench-only copy of the
# system deck whose ramp A never crosses, about 40 CPU minutes as the oscillator runs through the time-out
timeout-case: rtl layout
	signoff sim -j 1 benches/timeout.toml timeout --corner tt --out build/timeout_case
	cp build/timeout_case/spec/timeout/tt/system_timeout_tt.log tests/cases/system_timeout_tt.log

# crossing corners, outside CI
# the results replace everything after the results marker in doc/crossings.rst
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := loop_a loop_b loop_o startup ladder osc
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs
comma := ,
space := $(subst ,, )

crossings:
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim -j 2 $(CROSSINGS) $$bench --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
			> build/crossings/$$bench.log 2>&1; \
		cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv; \
		cp build/signoff/crossings.sim.$$bench/spec/table.md build/crossings/$$bench.md; \
	done
	sed '/^\.\. results$$/q' doc/crossings.rst > build/crossings/crossings.rst
	cd build/crossings && awk -F, -v corners="$(CROSSING_CORNERS)" ' \
		BEGIN { count = split(corners, corner, " ") } \
		FILENAME ~ /\.md$$/ && $$0 ~ /^\| [a-z]/ { split($$0, cell, " *\\| *"); \
			if (cell[2] != "Row") { order[++rows] = cell[2]; limit[cell[2]] = cell[3] " " cell[5]; state[cell[2]] = cell[9] } next } \
		FILENAME ~ /\.csv$$/ && FNR > 1 { value[$$1, $$2] = $$3 } \
		END { line = sprintf("%-18s %-34s", "==================", "=================================="); \
			for (i = 1; i <= count; i++) line = line sprintf(" %-12s", "============"); \
			line = line " ===================="; print ""; print line; \
			head = sprintf("%-18s %-34s", "Row", "Limit"); \
			for (i = 1; i <= count; i++) head = head sprintf(" %-12s", corner[i]); \
			print head " Status"; print line; \
			for (r = 1; r <= rows; r++) { name = order[r]; out = sprintf("%-18s %-34s", name, limit[name]); \
				for (i = 1; i <= count; i++) { v = value[name, corner[i]]; \
					out = out sprintf(" %-12s", v == "" ? "no figure" : sprintf("%.4g", v)) } \
				print out " " state[name] } \
			print line }' \
		$(foreach bench,$(CROSSING_BENCHES),$(bench).md $(bench).csv) >> crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# oscillator trim code, outside CI: the accuracy and osc benches at three corners, then the
# error after the fit that each code would leave; the results go into doc/oscillator_trim.rst
otrim:
	@mkdir -p build
	signoff sim -j 8 $(CONFIG) accuracy osc --out build/otrim > build/otrim.log 2>&1
	$(PYTHON) -m nictherm.otrim build/otrim --rst doc/oscillator_trim.rst

# controller through the OpenROAD flow
flow:
	$(PYTHON) -m nictherm.flow

# records on the model, outside CI: the transfer curve in 1 C steps at each corner and at the
# resistor crossings, the search, and the calibration over 200 mismatch samples, into
# doc/model_records.rst and its plots; a missed row still leaves its runs for the record, and
# the record refuses runs that printed no figures
records:
	@mkdir -p build
	-signoff sim -j 8 $(CROSSINGS) model --corner tt,slow,fast --out build/records/model > build/records_model.log 2>&1
	$(PYTHON) -m nictherm.records curve build/records/model/spec/model --rst doc/model_records.rst \
		--png doc/transfer_curve.png
	$(PYTHON) -m nictherm.records search build/records/model/spec/model --png doc/calibration_search.png
	-signoff sim -j 8 $(CROSSINGS) model --corner ss_bcs,ff_wcs --out build/records/crossings \
		> build/records_crossings.log 2>&1
	$(PYTHON) -m nictherm.records curve build/records/crossings/spec/model --corners ss_bcs ff_wcs \
		--rst doc/model_records.rst --section crossing curve
	-signoff sim -j 8 $(CONFIG) mismatch --samples 200 --out build/records/mismatch \
		> build/records_mismatch.log 2>&1
	$(PYTHON) -m nictherm.records mismatch build/records/mismatch/spec/mismatch --rst doc/model_records.rst \
		--png doc/mismatch_samples.png

# active area of every block
area:
	$(PYTHON) scripts/area.py
# the drawing scripts are quick and read the kit, so they always run
draw:
	$(PYTHON) scripts/core_layout.py --out build/layout/core.gds
	$(PYTHON) scripts/osc_layout.py --out build/layout/osc.gds

# the whole-circuit benches simulate each extraction with an array's parallel units merged into
# one device, since Magic's flat netlist gives every unit and dummy its own model evaluation
layout: draw
	signoff extract signoff/core.toml core
	signoff extract signoff/osc.toml osc
	@mkdir -p build/units
	$(PYTHON) -m nictherm.units build/extracted/core.spice build/units/core.spice --schematic spice/core.spice
	$(PYTHON) -m nictherm.units build/extracted/osc.spice build/units/osc.spice --schematic spice/osc.spice

doc/core_layout.png: scripts/core_layout.py
	$(PYTHON) scripts/core_layout.py --out build/layout/core.gds --png $@

doc/osc_layout.png: scripts/osc_layout.py spice/osc.spice
	$(PYTHON) scripts/osc_layout.py --out build/layout/osc.gds --png $@

clean:
	rm -rf build
