PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG = signoff/wurx.toml

rtl_sources = rtl/wurx_ctrl.sv
cosim = build/rtl/wurx_ctrl.vvp
python_packages = build/python-packages.stamp

.PHONY: all rtl python layout test test-rtl test-python signoff wake wake50 crossings temperature-hold dac-mismatch flow datasheet clean

all: rtl

rtl: $(cosim) build/rtl/wurx_ctrl_synth.v

$(cosim): rtl/wurx_ctrl_cosim.sv $(rtl_sources)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/wurx_ctrl_tb.vvp: rtl/tb/wurx_ctrl_tb.sv model/wurx_model.sv $(rtl_sources)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/%.vvp: rtl/tb/%.sv $(rtl_sources)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# the machine image has no pytest, so the targets that run python install its packages
python: $(python_packages)

$(python_packages): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

test: test-rtl test-python

test-rtl: build/rtl/wurx_ctrl_tb.vvp build/rtl/wurx_ctrl_reset_tb.vvp
	$(VVP) -n build/rtl/wurx_ctrl_tb.vvp | tee build/rtl/wurx_ctrl_tb.log
	grep -qx 'failures = 0' build/rtl/wurx_ctrl_tb.log
	$(VVP) -n build/rtl/wurx_ctrl_reset_tb.vvp | tee build/rtl/wurx_ctrl_reset_tb.log
	grep -qx 'unknown_outputs = 0' build/rtl/wurx_ctrl_reset_tb.log

test-python: $(python_packages)
	$(PYTHON) -m pytest -q tests

signoff: rtl layout $(python_packages)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# whole-circuit run at the typical corner, about an hour on a free core
wake wake50: rtl layout $(python_packages)
	signoff sim $(CONFIG) $@ --corner tt --out build/$@

layout: build/layout/wurx_core.gds

# magic exits with 0 after a script error, so the file's presence is the test
build/layout/wurx_core.gds: layout/wurx_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/wurx_core.tcl < /dev/null > build/layout/wurx_core.log 2>&1
	test -s $@

# each block's shortest bench at the crossings, outside ci; results go to doc/design_notes.rst
# a missed row does not stop the others, since every crossing is recorded
crossing_benches = range startup noise noise_chain
crossing_runs = ss_cold_1v98 ss_hot ff_hot_1v62 ff_cold ff_passives_high ss_passives_low
crossing_ss_cold_1v98 = --corner ss_cold --at vdd=1.98
crossing_ss_hot = --corner ss_cold --at temp=70
crossing_ff_hot_1v62 = --corner ff_hot --at vdd=1.62
crossing_ff_cold = --corner ff_hot --at temp=0
crossing_ff_passives_high = --corner ff_passives_high
crossing_ss_passives_low = --corner ss_passives_low

crossings: $(addprefix build/crossings/,$(addsuffix /spec/table.md,$(crossing_runs)))
	for run in $(crossing_runs); do echo "== $$run"; cat build/crossings/$$run/spec/table.md; done | tee build/crossings/summary.txt

build/crossings/%/spec/table.md: layout $(python_packages)
	-signoff sim sweeps/wurx.toml $(crossing_benches) $(crossing_$*) -j 2 --out build/crossings/$* > build/crossings.$*.log 2>&1
	test -s $@

# trim code held over 20 C each way, 8 mismatch samples at tt, outside ci
temperature-hold: layout $(python_packages)
	signoff sim sweeps/wurx.toml temperature_hold --corner tt -j 4 --out build/temperature_hold

clean:
	rm -rf build

# dac currents over 30 mismatch samples at tt, two ngspice runs at a time
dac-mismatch: $(python_packages)
	$(PYTHON) scripts/dac_mismatch.py --samples 30 --jobs 2

# datasheet tables and plots from a finished sign-off; RUN names it in every table and plot
SIGNOFF_DIR ?= build/signoff
datasheet: $(python_packages)
	@test -n "$(RUN)" || { echo 'set RUN to the name of the sign-off run, e.g. make datasheet RUN="ci run of 2026-12-23"'; exit 1; }
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_DIR) --run "$(RUN)"
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_DIR) --run "$(RUN)"

# block areas into the datasheet: the drawn core from its layout, the rest estimated
area: layout build/rtl/wurx_ctrl_synth.v
	$(PYTHON) scripts/area.py --datasheet doc/datasheet.rst

# stock openroad flow on the search logic, about two minutes on two threads
flow:
	$(PYTHON) scripts/flow.py

build/rtl/wurx_ctrl_synth.v: scripts/synth_ctrl.tcl $(rtl_sources)
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl > build/rtl/synth.log

# off-chip network sweep at tt on the extracted rfin load, outside ci; the chosen parts go into benches/port_network.inc
.PHONY: match-tune
match-tune: layout $(python_packages)
	signoff sim sweeps/wurx.toml match_tune --corner tt --out build/match_tune

# agreement circuit's step against newton tolerance, largest step and the wake's settings, seven runs at a time, about half an hour
convergence: layout $(python_packages)
	signoff sim sweeps/wurx.toml convergence --corner tt --out build/convergence

# the pattern at -20 dBm on the analog chain at each corner, half an hour or more a corner, outside ci
strong: layout $(python_packages)
	signoff sim sweeps/wurx.toml strong --corner tt,ss_cold,ff_hot -j 3 --out build/strong

# the wake pattern at -10 dBm through the whole circuit, about an hour on one core
strong-input: layout $(python_packages)
	signoff sim sweeps/wurx.toml strong_input --corner tt --out build/strong_input

.PHONY: convergence strong strong-input area
