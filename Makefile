# Holdbank build

LEAVES := sampling_array readout_amp delay_chain phase_detector
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# run the scripts with the pinned packages of build/venv, which make setup installs
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all setup netlists schematic-compare rtl test signoff capture clean lock-search small-cap crossed lead-mismatch layout layout-png

all: netlists rtl layout

netlists: $(NETLISTS)

# netlist each leaf with xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

# compare the drawn leaves with the netlists of the generated sheets they replace
# Run it by hand, never in CI. It netlists each old sheet from git history under build/compare.
# The amplifier replaced the sheet of 13d14fe, the chain and the detector those of 5b2a909.
schematic-compare: netlists
	bash scripts/schematic_compare.sh 13d14fe readout_amp
	bash scripts/schematic_compare.sh 5b2a909 delay_chain phase_detector

# set up a fresh machine
setup:
	bash tools/setup.sh

# run the pytest suite, then the whole sign-off
test: setup all
	python3 -m pytest -q tests
	$(MAKE) signoff

# sign off every configuration, then list what is open
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	python3 scripts/bench_times.py $(CONFIGS:signoff/%.toml=build/signoff/%-ci) || status=1; \
	exit $$status

# capture a sine with the whole channel at typical
capture: setup all
	@status=0; signoff sim signoff/holdbank.toml capture --corner tt -D worker=capture || status=$$?; \
	python3 scripts/plot_capture.py build/signoff/holdbank-capture.sim.capture/spec build/capture.png && exit $$status

clean:
	rm -rf build

# compile the sequencer for d_cosim, and check that ngspice can run it in Icarus
# The check sends two pairs after reset, and trim3 falls after the second only when the input vector
# of d_cosim is in the order of the wrapper's ports.
rtl: build/rtl/sequencer.vvp build/rtl/cosim_check.log

build/rtl/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/cosim_check.log: build/rtl/sequencer.vvp tools/cosim_check.sp
	ngspice -b tools/cosim_check.sp > $@.tmp 2>&1 || true
	@grep -Eq '^cosim_wr_en_v = 1\.8' $@.tmp && grep -Eq '^cosim_trim3_v = 1\.8' $@.tmp || \
	  { cat $@.tmp; echo "rtl: ngspice's d_cosim did not run the sequencer in Icarus (it needs ivlng.so and ivlng.vpi beside ngspice's code models)" >&2; exit 1; }
	@grep -Eq '^cosim_trim3_pairs_v = (0|-?[0-9.]+e-(0[4-9]|[1-9][0-9]+))$$' $@.tmp || \
	  { cat $@.tmp; echo "rtl: the sequencer in d_cosim left trim3 high after two pairs, so its input vector is out of order" >&2; exit 1; }
	@mv $@.tmp $@

# array with a smaller cell 16, for the transfer bench
netlists: build/xschem/sampling_array_small.spice

build/xschem/sampling_array_small.spice: build/xschem/sampling_array.spice scripts/small_cap.py
	python3 scripts/small_cap.py $< $@

# demonstrations kept out of CI, each at the five corners
CORNERS := tt,ss_m40,ff_105,sf_m40,fs_105
lock-search small-cap: all
	@mkdir -p build/sweeps
	signoff sim signoff/holdbank.toml $(subst -,_,$@) --corner $(CORNERS) -D worker=sweep > build/sweeps/$@.txt 2>&1; \
	status=$$?; cat build/sweeps/$@.txt; exit $$status

# shortest bench of each block at the crossed corners
CROSSED := ff_105_1v62,ss_m40_1v98,ss_m40_lowrc,ff_105_highrc,ss_105_1v62,tt_1v62,tt_1v98,tt_m40,tt_105
crossed: all
	@mkdir -p build/sweeps
	signoff sim sweeps/crossed.toml bandwidth amp_loop skew pd_lone readout lock --corner $(CROSSED) > build/sweeps/$@.txt 2>&1; \
	status=$$?; cat build/sweeps/$@.txt; exit $$status

# draw the sampling array in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/sampling_array.gds

build/layout/sampling_array.gds: layout/sampling_array.tcl
	@mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep "sampling_array: wrote" build/layout/magic.log
	@test -s $@

# plot the array layout for the docs
layout-png: build/layout/sampling_array.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/sampling_array_layout.png

# spread of the two lead element paths over ten mismatch samples at tt
lead-mismatch: all
	@mkdir -p build/sweeps
	signoff sim sweeps/lead_mismatch.toml lead_paths --corner tt --samples 10 > build/sweeps/$@.txt 2>&1; \
	status=$$?; cat build/sweeps/$@.txt; exit $$status

# run the testbench and the reset test at RTL and on a gate netlist
# The routed netlist comes from the flow. Give LOGIC_NETLIST=build/logic/sequencer.yosys.v to
# use a plain Yosys netlist before the flow has run.
LOGIC_NETLIST ?= build/flow/sequencer.routed.v
TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic
logic: $(filter build/logic/%,$(LOGIC_NETLIST))
	bash scripts/logic_bench.sh $(LOGIC_NETLIST)

# synthesise the sequencer with Yosys
build/logic/sequencer.yosys.v: rtl/sequencer.sv
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_slang $<; synth -top sequencer -flatten; \
		dfflibmap -liberty $(TT_LIB); abc -liberty $(TT_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; \
		opt_clean -purge; write_verilog -noattr $@"

# sequencer through the stock OpenROAD flow on sky130hd
# The flow/ folder holds its constraints, so the target must be phony.
.PHONY: flow
all: flow

flow: build/flow/sequencer.routed.v

build/flow/sequencer.routed.v: rtl/sequencer.sv flow/config.mk flow/sequencer.sdc scripts/flow.sh
	bash scripts/flow.sh
