# tobra-tag build and test

PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
COSIM := benches/cosim/tobra_tag_cosim.sv
PROGRAMS := array search energy standby
IMAGES := $(PROGRAMS:%=build/cosim/%.vvp)
LAYOUTS := build/layout/cam_cell.gds build/layout/cam_array.gds
PICTURES := doc/cam_cell.png doc/cam_array.png

.PHONY: all netlists cosim layout layout-pictures unit signoff pending test demo clean

all: netlists cosim layout

# GENERATED NETLISTS
netlists:
	$(PYTHON) tools/make_netlists.py spice

# CO-SIMULATION IMAGES
cosim: $(IMAGES)

build/cosim/%.vvp: $(RTL) $(COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DPROGRAM_$(shell echo $* | tr a-z A-Z) -o $@ $(RTL) $(COSIM)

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

demo: cosim
	signoff sim signoff/tobra_tag.toml array --corner tt

clean:
	rm -rf build
