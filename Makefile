PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG := signoff/nictherm.toml

.PHONY: all rtl tables check-tables test unit logic demo signoff layout clean

all: rtl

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

demo: rtl
	signoff sim $(CONFIG) system --corner tt

signoff: rtl
	signoff run $(CONFIG)

# the drawing script is quick and reads the kit, so it always runs
layout:
	$(PYTHON) scripts/core_layout.py --out build/layout/core.gds

doc/core_layout.png: scripts/core_layout.py
	$(PYTHON) scripts/core_layout.py --out build/layout/core.gds --png $@

clean:
	rm -rf build
