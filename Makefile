PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
WORDS ?= tables/cos32.hex
CONFIG := signoff/sevrow.toml
BENCHES := read power standby modes taps tapratio sense crosstemp model logic flow
MODEL_CORNERS := tt ss_cold ss_hot
CROSSINGS := fs_cold fs_hot ff_cold ff_hot_low ss_cold_cap_low ff_hot_cap_high
FLOW_SOURCES := rtl/sevrow_ctrl.sv flow/config.mk flow/constraint.sdc flow/final.tcl flow/timing.tcl flow/run_flow.py sevrow/gates.py
# the controller's pins in the order of the benches' instances
CTRL_PINS := clk rst_n pd $(foreach bit,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,dout$(bit)) cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 ready fault VDD VSS

.PHONY: rom rtl flow test check typical corners crossings controller layout model datasheet clean

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rom: $(VENV)/done
	mkdir -p build/gds
	$(PY) -m sevrow.encode $(WORDS)

# the picture needs the klayout module, which the PDK's Python has
layout: rom
	$(PY) -m sevrow.layout plain build/gds/rom_plain.gds
	@test -n "$(PYTHON_EXE)" || { echo "make layout: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) -m sevrow.layout render build/gds/rom_core.gds doc/rom_core.png

tables/cos32.hex: tables/gen_cos32.py
	$(PYTHON) tables/gen_cos32.py

rtl: build/rtl/sevrow_ctrl.vvp

build/rtl/sevrow_ctrl.vvp: rtl/sevrow_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sevrow_ctrl.sv

# routed controller: netlist, its hd cell subcircuit and the co-simulation delays
flow: build/flow/sevrow_ctrl.spice

build/flow/sevrow_ctrl.spice: $(VENV)/done $(FLOW_SOURCES)
	$(PY) flow/run_flow.py build/flow
	$(PY) -m sevrow.gates build/flow/sevrow_ctrl_cells.v $@ --pins "$(CTRL_PINS)"

test: $(VENV)/done
	$(PY) -m pytest -q tests

# tests, then every sign-off configuration; only SIGNOFF PASS is signed off
check: rom rtl flow test
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

typical: rom rtl flow
	signoff sim --samples 0 --corner tt $(CONFIG) $(BENCHES)

corners: rom rtl flow
	signoff run $(CONFIG)

# outside CI: each block's shortest bench at the crossings of the specification's ranges,
# and a read with mismatch at ff_hot; logs and tables in build/crossings
# Every run goes ahead after a missed row, and the target fails at the end if any run missed or failed.
crossings: rom rtl flow
	status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml taps sense --corner $$corner --samples 0 --out build/crossings/$$corner || status=1; \
	  signoff sim benches/crossings_core.toml core --corner $$corner --out build/crossings/core_$$corner || status=1; \
	done; \
	signoff sim $(CONFIG) read --corner ff_hot --samples 8 --out build/crossings/read_ff_hot_mismatch || status=1; \
	exit $$status

# outside CI: the power bench at tt with the controller's routed cells in place of its co-simulation,
# for the controller's energy per read beside the macro's
controller: rom rtl flow
	signoff sim benches/controller.toml controller --corner tt --samples 0 --out build/controller

# the model bench at each corner, one after another, then the error probability against tap and supply
# and the spread of the calibrated tap; build/model/error_probability.png for the datasheet
model: rom
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	done
	$(PY) -m sevrow.model report $(addprefix build/model/,$(MODEL_CORNERS)) --plot build/model/error_probability.png

# from the runs that make check and make model leave in build/signoff and build/model
datasheet: $(VENV)/done
	$(PY) -m sevrow.datasheet

clean:
	rm -rf build
