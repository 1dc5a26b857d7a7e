# tobra-tag build and test

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
COSIM := benches/cosim/tobra_tag_cosim.sv
PROGRAMS := array search energy standby
IMAGES := $(PROGRAMS:%=build/cosim/%.vvp)

.PHONY: all netlists cosim unit signoff pending test demo sweep-boost clean

all: netlists cosim

# GENERATED NETLISTS
netlists:
	$(PYTHON) tools/make_netlists.py spice

# CO-SIMULATION IMAGES
cosim: $(IMAGES)

build/cosim/%.vvp: $(RTL) $(COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -DPROGRAM_$(shell echo $* | tr a-z A-Z) -o $@ $(RTL) $(COSIM)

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

# RECORDED SWEEPS
# About 1,300 margin samples, two at a time, so roughly an hour.
sweep-boost:
	$(PYTHON) tools/sweep_boost.py run

clean:
	rm -rf build
