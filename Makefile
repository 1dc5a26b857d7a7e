# tobra-tag build and test

PYTHON ?= python3
IVERILOG ?= iverilog
YOSYS ?= yosys
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
MODEL := model/tobra_tag_core.sv
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PROGRAM_FILE := benches/cosim/tobra_tag_program.svh
PIN_PROGRAMS := energy standby
ARRAY_PARTS := $(patsubst benches/array_part%_end.inc,%,$(wildcard benches/array_part*_end.inc))
IMAGES := $(PIN_PROGRAMS:%=build/cosim/%.vvp) $(ARRAY_PARTS:%=build/cosim/array_%.vvp) build/cosim/search.vvp \
	build/cosim/model.vvp
SEQUENCER := build/synth/tobra_tag_ctrl.sp
TIMING := build/synth/tobra_tag_timing.sp
ROUTED := build/flow/results/ihp-sg13g2/tobra_tag_ctrl/base/6_final.v
FLOW_SOURCES := flow/run.sh flow/config.mk flow/tobra_tag_ctrl.sdc flow/tracks.tcl flow/fastroute.tcl \
	flow/keep.tcl flow/cts.tcl
LAYOUTS := build/layout/cam_cell.gds build/layout/cam_array.gds
PICTURES := doc/cam_cell.png doc/cam_array.png

SPICE := $(wildcard spice/*.sp)
LAUNCH := build/sta/launch.svh
LOADS := build/sta/loads.tcl

.PHONY: all netlists flow synth launch cosim layout layout-pictures unit signoff pending test demo sweep-boost crossings datasheet clean

all: netlists flow synth launch cosim layout

# GENERATED NETLISTS
netlists:
	$(PYTHON) tools/make_netlists.py spice benches

# SEQUENCER ON KIT CELLS
# The kit's OpenROAD flow routes the RTL. Yosys maps it on its own for the
# subcircuit's port order and a first cell count. The routed cell list is
# held to the sequencer's budget before any simulation.
flow: $(ROUTED)

synth: $(SEQUENCER) $(TIMING)

build/synth/tobra_tag_ctrl.json: $(RTL) synth/synth.tcl synth/tobra_tag_cells.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -c synth/synth.tcl -l build/synth/yosys.log > /dev/null

$(ROUTED): $(RTL) synth/tobra_tag_cells.sv $(FLOW_SOURCES) $(LOADS)
	bash flow/run.sh

build/flow/tobra_tag_ctrl.json: $(ROUTED)
	TMPDIR=/tmp $(YOSYS) -q -p 'read_liberty -lib $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_verilog $<; hierarchy -top tobra_tag_ctrl; write_json $@' > /dev/null

$(SEQUENCER): build/flow/tobra_tag_ctrl.json build/synth/tobra_tag_ctrl.json tools/sequencer_netlist.py
	$(PYTHON) tools/sequencer_netlist.py $< build/synth/tobra_tag_ctrl.json $(STDCELL)/spice/sg13g2_stdcell.spice $@ build/synth/cells.md

# The critical-path bench runs the search timing path of the routed
# sequencer as transistors: the sl_en, strobe and VALID flops, the MATCH
# latches, their gate and buffers, and every cell that loads their nets.
$(TIMING): build/flow/tobra_tag_ctrl.json tools/timing_slice.py tools/sequencer_netlist.py
	$(PYTHON) tools/timing_slice.py $< $(ROUTED:.v=.spef) $(STDCELL)/spice/sg13g2_stdcell.spice $@ --inputs sl_en_buffer.a=sl_en_next strobe=strobe_next

# LAUNCH DELAYS
# Static timing of the routed sequencer into the core's measured port loads,
# for the search bench, which keeps the RTL. The flow sizes against the same
# loads.
launch: $(LAUNCH)

$(LOADS): synth/port_loads.sp tools/launch_delays.py $(SPICE)
	$(PYTHON) tools/launch_delays.py loads build/sta

$(LAUNCH): $(ROUTED) $(LOADS) synth/launch.tcl tools/launch_delays.py
	$(PYTHON) tools/launch_delays.py timing build/sta

# CO-SIMULATION IMAGES
cosim: $(IMAGES)

build/cosim/%.vvp: benches/cosim/tobra_tag_pins.sv $(PROGRAM_FILE)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -I benches/cosim -DPROGRAM_$(shell echo $* | tr a-z A-Z) -o $@ $<

# One image for each part of the array program, which the array bench runs side by side.
build/cosim/array_%.vvp: benches/cosim/tobra_tag_pins.sv $(PROGRAM_FILE) benches/cosim/array_parts.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -I benches/cosim -DPROGRAM_ARRAY -DARRAY_PART=$* -o $@ $<

build/cosim/search.vvp: benches/cosim/tobra_tag_rtl.sv $(PROGRAM_FILE) $(RTL) $(LAUNCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -I benches/cosim -I build/sta -DPROGRAM_SEARCH -o $@ $(RTL) $<

# The search bench runs the same program on the timed model of the macro.
build/cosim/model.vvp: benches/cosim/tobra_tag_model_top.sv benches/cosim/tobra_tag_pins.sv $(PROGRAM_FILE) $(RTL) $(MODEL) model/tobra_tag_model.sv $(LAUNCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -I benches/cosim -I build/sta -DPROGRAM_SEARCH -s tobra_tag_model_top -o $@ $(RTL) $(MODEL) model/tobra_tag_model.sv benches/cosim/tobra_tag_pins.sv $<

# LAYOUT
# Magic is fed /dev/null so that a script error ends the run instead of
# leaving it at its prompt, and the GDS, written last, shows that it finished.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no $@" >&2; exit 1; }

build/layout/cam_array.gds: build/layout/cam_cell.gds

layout-pictures: $(PICTURES)

doc/cam_cell.png: WIDTH = 500
doc/cam_array.png: WIDTH = 720
doc/%.png: build/layout/%.gds tools/render_layout.py
	$(PYTHON) tools/render_layout.py $< $@ --width $(WIDTH)

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: all unit signoff pending

demo: all
	signoff sim signoff/tobra_tag.toml array --corner tt

# RECORDED SWEEPS
# About 1,300 margin samples, two at a time, so roughly an hour.
sweep-boost:
	$(PYTHON) tools/sweep_boost.py run

# Thirteen whole-macro runs of five parts each, 35 to 45 CPU-minutes a run, and
# 33 short ones, two ngspice runs at a time, so about six hours. Outside CI,
# and signoff/ holds no part of it.
crossings: all
	$(PYTHON) tools/crossings.py run

# DATASHEET
# Tables and plots from the finished signoff run in build/signoff. RUN names
# that run in every output, as in make datasheet RUN="CI run of commit abc1234".
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="name of the signoff run"' >&2; exit 1; }
	$(PYTHON) tools/datasheet.py --run "$(RUN)"

clean:
	rm -rf build
