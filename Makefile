# mitwell build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias core fbnet buffer rstsw lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := pulse linearity noise loop wake powerdown power startup
CONFIG := signoff/mitwell.toml

.PHONY: all netlists rtl table test unit plots clean crossings FORCE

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

# Run each block's shortest benches once at the crossing corners
# This is a record for the datasheet, outside CI. The corners of one bench
# share its run folder, so they run in turn; run the benches with -j4 or so.
CROSSINGS := records/mitwell-records.toml
CROSSING_CORNERS := slow_cold_3v6 fast_hot_3v0 passives_wcs_ff_cold passives_bcs_ss_hot
CROSSING_BENCHES := pulse linearity noise loop wake powerdown startup

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	@grep -h '^row ' $^

build/crossings/%.log: $(NETLISTS) build/rtl/mitwell_seq.vvp FORCE
	@mkdir -p build/crossings
	@rm -f $@
	@for corner in $(CROSSING_CORNERS); do \
	  echo "== $* at $$corner"; \
	  signoff sim $(CROSSINGS) $* --corner $$corner --samples 0 >> $@ 2>&1 \
	    || echo "run failed: $* at $$corner" >> $@; \
	done

FORCE:

# Redraw the datasheet plots from the last sign-off run
RUN := build/signoff/mitwell/spec
CORNERS := tt slow fast

plots:
	@mkdir -p build/plots doc/plots
	tclsh scripts/plot.tcl --title "Output pulse, 0.1 pC into 5 pF" \
	  --x "time (us)" --y "output change (mV)" --xrange 0 60 --yrange -220 20 \
	  --log none $(foreach c,$(CORNERS),--series $(c) $(RUN)/pulse/$(c)/pulse.dat time out 1e6 1e3 1) \
	  --out build/plots/pulse.mvg
	tclsh scripts/plot.tcl --title "Input-referred noise current, 5 pF" \
	  --x "frequency (Hz)" --y "noise (A per root Hz)" --xrange 1 1e8 --yrange 1e-14 1e-10 \
	  --log xy $(foreach c,$(CORNERS),--series $(c) $(RUN)/noise/$(c)/noise.dat frequency inoise_total 1 1 0) \
	  --out build/plots/noise.mvg
	for plot in pulse noise; do magick mvg:build/plots/$$plot.mvg PNG24:doc/plots/$$plot.png; done
