XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LEAVES := boot_switch comparator ota_front ota_stage bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/sicapo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 3
PYTHON ?= python3

.PHONY: all netlists logic layout plots converter bench mc flow test signoff crossings tables pulse-widths converter-pulse clean

all: netlists logic build/stdcells.spice build/residue_input.spice build/core_residue_input.spice layout

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The LVS netlist of ota_front leaves out its estimated wire loads.
build/netlist/ota_front_lvs.spice: xschem/ota_front.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt ota_front ' $@ || { echo "no subcircuit ota_front in $@"; rm -f $@; exit 1; }

build/lvs/front_core.spice: spice/front_core.spice spice/dac_switch.spice build/netlist/ota_front_lvs.spice
	@mkdir -p $(@D)
	cat $^ > $@

layout: build/layout/front_core.gds

build/layout/front_core.gds: layout/front_core.tcl build/lvs/front_core.spice
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/front_core.tcl > build/layout/front_core.log 2>&1 \
	  || { tail -20 build/layout/front_core.log; exit 1; }
	@grep -q '^front_core:' build/layout/front_core.log || { tail -20 build/layout/front_core.log; exit 1; }
	@grep '^front_core:' build/layout/front_core.log

plots: doc/front_core_layout.png

doc/front_core_layout.png: scripts/layout_plot.py build/layout/front_core.gds
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/front_core.gds $@

# The datasheet's curves come from the run folders of a whole run of the converter's
# configuration, each bench at the corner or mismatch sample named here.
RUN ?= build/signoff/sicapo/spec
SPECTRUM_RUN ?= ff_hot_sample_2
RESIDUE_RUN ?= ss_cold
WAKEUP_RUN ?= ss_cold

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py spectrum $(RUN)/model/$(SPECTRUM_RUN)/model_record.txt 983 doc/model_spectrum.png
	$(PYTHON) scripts/datasheet_plots.py residue $(RUN)/residue/$(RESIDUE_RUN)/residue.dat doc/front_residue.png
	$(PYTHON) scripts/datasheet_plots.py wakeup $(RUN)/wakeup_swing/$(WAKEUP_RUN)/wakeup.dat doc/wakeup_swing.png

# DNL and INL from the model on a 2^17-point sine histogram, with the parameters that one
# mismatch sample of the model bench simulated, and that sample's seed.
HISTOGRAM_RUN ?= ff_hot_sample_2
HISTOGRAM_SEED ?= 2

histogram:
	@mkdir -p build/histogram
	$(PYTHON) scripts/model_histogram.py $(RUN)/model/$(HISTOGRAM_RUN)/model_parameters.txt $(HISTOGRAM_SEED) \
	  build/histogram doc/model_linearity.png > build/histogram/figures.txt
	cat build/histogram/figures.txt

build/stdcells.spice:
	@mkdir -p $(@D)
	test -f $(STDCELLS)
	echo ".include $(STDCELLS)" > $@

build/core_residue_input.spice: scripts/core_residue_levels.py scripts/residue_levels.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/core_residue_levels.py $@

build/residue_input.spice: scripts/residue_levels.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/residue_levels.py $@

logic: build/logic/sicapo_ctrl_xspice.spice build/logic/sicapo_ctrl_cells.spice

# The benches run the logic as XSPICE gates, synthesised from the RTL, and the
# power-down bench as kit cells at transistor level.
build/logic/sicapo_ctrl_gates.json: rtl/sicapo_ctrl.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top sicapo_ctrl -flatten; \
	  abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT; opt_clean; write_json $@"

build/logic/sicapo_ctrl_xspice.spice: build/logic/sicapo_ctrl_gates.json build/logic/sicapo_ctrl_cells.json \
  scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py xspice $< $(STDCELLS) sicapo_ctrl $@ build/logic/sicapo_ctrl_cells.json

build/logic/sicapo_ctrl_cells.json: rtl/sicapo_ctrl.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top sicapo_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; write_json $@"

build/logic/sicapo_ctrl_cells.spice: build/logic/sicapo_ctrl_cells.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py cells $< $(STDCELLS) sicapo_ctrl $@

converter: all
	signoff sim $(CONFIG) converter --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

mc: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# The bias cell through PD pulses of each width here, and the whole converter through a
# 5 ns pulse, at the three corners, outside CI.
PULSE_WIDTHS ?= 0.1n,0.2n,0.25n,0.3n,0.35n,0.4n,0.5n,1n,2n,5n,20n,100n,1u

pulse-widths: all
	signoff sim $(CONFIG) bias_pulse --corner tt,ss_cold,ff_hot --at pulse_width=$(PULSE_WIDTHS)

converter-pulse: all
	signoff sim sim/converter_pulse.toml converter_pulse --corner tt,ss_cold,ff_hot

# routed logic, in build/flow
flow:
	$(PYTHON) scripts/flow_bench.py

test:
	$(PYTHON) -m pytest -q tests

# The results tables of the README and the datasheet come from the last whole run of each
# configuration.
TABLE_SOURCES = $(foreach config,$(CONFIG) $(filter-out $(CONFIG),$(CONFIGS)),$(config) build/signoff/$(basename $(notdir $(config)))/spec/values.csv)

tables:
	$(PYTHON) scripts/results_table.py readme README.md $(TABLE_SOURCES)
	$(PYTHON) scripts/results_table.py readme doc/datasheet.md $(TABLE_SOURCES)
	$(PYTHON) scripts/bench_times.py README.md build/ci_seconds.txt \
	  $(foreach config,$(CONFIG) $(filter-out $(CONFIG),$(CONFIGS)),$(basename $(notdir $(config))) build/signoff/$(basename $(notdir $(config)))/spec)

# Every configuration runs whole, side by side: make -j2 -O signoff
signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: all
	signoff run signoff/$*.toml

# Each block's shortest bench once at every crossing corner, outside CI. A bench runs its
# corners in turn because its run folder is reused, and benches run side by side with -j.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' sim/crossing_corners.toml)
CROSSING_BENCHES := bias front_loop stage_loop sampling plates thresholds mdac_mismatch
CROSSING_CORE_BENCHES := core_residue

# The mismatch benches run once without mismatch here, which judges none of their rows, so
# their figures are read from the logs and only the other benches fill the table.
CROSSING_TABLE_BENCHES := $(filter-out thresholds mdac_mismatch,$(CROSSING_BENCHES))

crossings: $(CROSSING_BENCHES:%=crossing-sicapo-%) $(CROSSING_CORE_BENCHES:%=crossing-core-%)
	$(PYTHON) scripts/results_table.py crossings doc/crossings.md sim/crossings.toml sim/crossing_corners.toml \
	  $(foreach bench,$(CROSSING_TABLE_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.csv))
	$(PYTHON) scripts/results_table.py crossings doc/core_crossings.md sim/core_crossings.toml \
	  sim/crossing_corners.toml $(foreach bench,$(CROSSING_CORE_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.csv))

crossing-sicapo-%: all
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim sim/crossings.toml $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1; \
	  cp build/signoff/crossings.sim.$*/spec/values.csv build/crossings/$*.$$corner.csv || exit 1; \
	done

crossing-core-%: all
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim sim/core_crossings.toml $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1; \
	  cp build/signoff/core_crossings.sim.$*/spec/values.csv build/crossings/$*.$$corner.csv || exit 1; \
	done

clean:
	rm -rf build
