# smidge-flash: 6-bit 300 MS/s autozero flash ADC on IHP SG13G2

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG      := signoff/flash_adc.toml
CELLS       := adc_slice sr_latch clock_gen bias_gen
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
ENCODER_VVP := build/encoder/adc_encoder_cosim.vvp

.PHONY: all build netlist encoder layout sim test unit signoff crossings plots clean

all: build

build: netlist encoder layout

netlist: $(NETLISTS)

# xschem needs its user folder even with an empty HOME
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "netlist of $* is missing"; exit 1; }

# LAYOUT
# Magic goes on past an error in its script, so the old GDS is removed first and a
# missing one fails the rule.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/adc_slice.gds build/layout/adc_slice.spice doc/adc_slice_layout.png

build/layout/adc_slice.gds: layout/adc_slice.tcl build/xschem/adc_slice.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/adc_slice.tcl > build/layout/adc_slice.log 2>&1
	@test -s $@ || { tail -20 build/layout/adc_slice.log; echo "layout of adc_slice is missing"; exit 1; }

# LVS compares against the netlist without its wire loads, which the drawing replaces.
build/layout/adc_slice.spice: build/xschem/adc_slice.spice
	@mkdir -p build/layout
	sed '/cparasitic/d' $< > $@

doc/adc_slice_layout.png: build/layout/adc_slice.gds layout/adc_slice_png.py
	klayout -zz -r layout/adc_slice_png.py

encoder: $(ENCODER_VVP)

# d_cosim runs the first root module it finds, so name the wrapper as the only one
$(ENCODER_VVP): rtl/adc_encoder.sv cosim/adc_encoder_cosim.sv
	@mkdir -p build/encoder
	iverilog -g2012 -Wall -s adc_encoder_cosim -o $@ $^

build/encoder/adc_encoder_tb.vvp: rtl/adc_encoder.sv tests/encoder/adc_encoder_tb.sv
	@mkdir -p build/encoder
	iverilog -g2012 -Wall -s adc_encoder_tb -o $@ $^

# PROJECT TESTS
unit: build/encoder/adc_encoder_tb.vvp
	vvp -n build/encoder/adc_encoder_tb.vvp
	tclsh tests/run_tests.tcl

# SIGN-OFF
# Every configuration in signoff/ runs whole; the pending list is printed with it.
signoff: build
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	grep -v '^#' signoff/pending | sed '/^$$/d'; \
	exit $$status

test: build unit signoff

# The converter's ramp at the typical corner
sim: build
	signoff sim $(CONFIG) adc_ramp --corner tt
	@cat build/signoff/flash_adc.sim.adc_ramp/spec/adc_ramp/tt/ramp_codes.txt

# Block benches at the crossings of the operating ranges, recorded in doc/crossings.rst
crossings: netlist
	tclsh sweeps/crossings.tcl doc/crossings.rst

# Datasheet plots and results table from a whole sign-off run; name the run that made them
RUN_FOLDER ?= build/signoff/flash_adc/spec
RUN_NAME   ?= whole sign-off run
plots:
	tclsh scripts/plots.tcl $(RUN_FOLDER) "$(RUN_NAME)" $(RUN_FOLDER) "$(RUN_NAME)" doc/plots
	tclsh scripts/results_table.tcl signoff/flash_adc.limits.toml signoff/flash_adc.toml \
	    $(RUN_FOLDER)/values.csv "$(RUN_NAME)" > doc/results.rst

clean:
	rm -rf build
