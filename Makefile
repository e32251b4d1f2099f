# mitwell build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias core fbnet buffer rstsw lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := pulse linearity noise loop wake powerdown power startup
CONFIG := signoff/mitwell.toml

.PHONY: all netlists rtl table test unit clean

all: table

# Netlist the leaf schematics
netlists: $(NETLISTS)

$(HOME)/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch | $(HOME)/.xschem
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# Compile the sequencer for d_cosim
rtl: build/rtl/mitwell_seq.vvp

build/rtl/mitwell_seq.vvp: rtl/mitwell_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Run every bench at the typical corner and print the table
table: netlists rtl
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Unit tests of the measurement scripts, then the build
unit:
	tclsh tests/run.tcl

test: unit netlists rtl

clean:
	rm -rf build
