PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG = signoff/wurx.toml

rtl_sources = rtl/wurx_ctrl.sv
cosim = build/rtl/wurx_ctrl.vvp

.PHONY: all rtl test test-rtl test-python signoff wake wake50 clean

all: rtl

rtl: $(cosim) build/rtl/wurx_ctrl_synth.v

$(cosim): rtl/wurx_ctrl_cosim.sv $(rtl_sources)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/%.vvp: rtl/tb/%.sv $(rtl_sources)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test: test-rtl test-python

test-rtl: build/rtl/wurx_ctrl_tb.vvp build/rtl/wurx_ctrl_reset_tb.vvp
	$(VVP) -n build/rtl/wurx_ctrl_tb.vvp | tee build/rtl/wurx_ctrl_tb.log
	grep -qx 'failures = 0' build/rtl/wurx_ctrl_tb.log
	$(VVP) -n build/rtl/wurx_ctrl_reset_tb.vvp | tee build/rtl/wurx_ctrl_reset_tb.log
	grep -qx 'unknown_outputs = 0' build/rtl/wurx_ctrl_reset_tb.log

test-python:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# whole-circuit run at the typical corner, about half an hour on a free core
wake wake50: rtl
	signoff sim $(CONFIG) $@ --corner tt --out build/$@

clean:
	rm -rf build

build/rtl/wurx_ctrl_synth.v: scripts/synth_ctrl.tcl $(rtl_sources)
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl > build/rtl/synth.log
