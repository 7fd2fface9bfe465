# Gyrator-C bandpass: netlists, logic, tests and sign-off

LEAVES := active_inductor neg_gm dac_array dac_conv amp_reg bias_ref limiter limiter_input sf_out
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PYTHON ?= python3
XSCHEM_HOME := $(or $(HOME),/tmp)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist rtl layout check test demo crossings settle spread receiver mismatch-split core-bias clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem needs its user folder, and a memory undo store so that parallel runs do not collide
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1 || (cat $@.log; exit 1)
	$(PYTHON) tools/check_netlist.py $@ xschem/$*.sym

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# One batch Magic run draws the core; its device cells land beside it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/core.log 2>&1 </dev/null
	@grep -q '^core size' build/layout/core.log || (tail -20 build/layout/core.log; exit 1)

doc/core_layout.png: build/layout/core.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@ 900

check: all
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: check
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending

# Each block's shortest bench at the crossings of benches/crossings.toml, outside CI (make -j4)
CROSSING_BENCHES := bias limiter sf_out fmode startup
CROSSING_CORNERS := slow_cold_high fast_hot_low ss_bcs ff_wcs
CROSSINGS_FLAGS ?= --samples 0

crossings: $(CROSSING_CORNERS:%=build/crossings/%.done)

build/crossings/%.done: all
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/$* \
	    $(CROSSINGS_FLAGS) >build/crossings/$*.log 2>&1 || echo "crossings: $* did not run to the end"
	@touch $@

# Frequency settling after the enable and after a code step, for cal_ctrl's waits
settle: all
	signoff sim benches/crossings.toml settle --corner tt
	signoff sim benches/crossings.toml settle --corner slow_cold

# The datasheet's receiver figures at tt: gain, rejection, delay, impedances, noise figure, compression
# and intercept
receiver: all
	signoff sim benches/crossings.toml receiver receiver_tones --corner tt --out build/receiver

# The ratio of mismatch sample SEED with the MOS mismatch on one block at a time
SEED ?= 7
mismatch-split: all
	SPLIT_SEED=$(SEED) signoff sim benches/crossings.toml mismatch_split --corner tt --out build/mismatch_split

# core_margin's bias lines in signoff/core.toml, from the whole bandpass at each corner
core-bias: all
	$(PYTHON) tools/core_bias.py

demo: all
	signoff sim signoff/gyrator_bpf.toml calib --corner tt

# one corner factor at a time, about an hour on two ngspice processes
spread: netlist
	$(PYTHON) tools/spread.py --jobs 2 --out doc/spread.md

clean:
	rm -rf build
