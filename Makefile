# mitwell build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := bias core fbnet buffer rstsw lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := pulse linearity noise loop psrr wake wake_asleep powerdown power startup model diffline logic
CONFIG := signoff/mitwell.toml

.PHONY: all netlists rtl layout layout-plot table test unit plots clean crossings wells tolerance flow margins tau-codes tau-sweep budget noise-blocks enc-cdet FORCE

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
rtl: build/rtl/mitwell_seq.vvp build/rtl/model_pulse.vvp

build/rtl/mitwell_seq.vvp: rtl/mitwell_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Compile the model with its default parameters
build/rtl/model_pulse.vvp: rtl/mitwell_model.sv benches/model_pulse.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Draw the feedback network, the core, the buffer and the reset switch
# Magic runs inside build/layout, so its scratch files stay there. Each
# script prints its size, and fbnet's also its wells.
LAYOUTS := fbnet core buffer rstsw

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/repairs.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }
	@grep -E '^(well|$*):' build/layout/$*.log

# Render each layout for the documents
layout-plot: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds layout/plot.tcl
	tclsh layout/plot.tcl $*

# Run the sequencer's OpenROAD flow into build/flow and print its figures
flow: build/xschem/lshift.spice
	tclsh scripts/flow.tcl

# Run every bench at the typical corner and print the table
table: netlists rtl layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Unit tests of the measurement scripts, then the build
unit:
	tclsh tests/run.tcl

test: unit netlists rtl layout

clean:
	rm -rf build

# Run each block's shortest benches once at the crossing corners
# This is a record for the datasheet, outside CI. The corners of one bench
# share its run folder, so they run in turn; run the benches with -j4 or so.
CROSSINGS := records/mitwell-records.toml
CROSSING_CORNERS := slow_cold_3v6 fast_hot_3v0 passives_wcs_ff_cold passives_bcs_ss_hot
CROSSING_BENCHES := pulse linearity noise loop psrr wake wake_asleep powerdown startup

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

# Run the pulse with and without the n-well junctions, on the schematic
wells: $(NETLISTS) FORCE
	@mkdir -p build/records
	@for bench in pulse pulse_wells; do \
	  for corner in tt slow fast; do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --schematic --samples 0 \
	      | grep "^$$bench $$corner:"; \
	  done; \
	done | tee build/records/wells.log
	@test $$(grep -c . build/records/wells.log) -eq 6 || { echo "a wells run printed no figures"; exit 1; }

# Run the pulse and linearity benches with the tolerances tightened tenfold
# This is a record for the datasheet, outside CI. Each bench runs at tt and
# fast, with tighten = 1 (the sign-off settings) and 10, and the pulse bench
# also at 20 pF for its own row.
tolerance: $(NETLISTS) layout FORCE
	@mkdir -p build/records
	@for bench in pulse linearity; do \
	  for corner in tt fast; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --at tighten=1,10 \
	      | grep "^$$bench $$corner"; \
	  done; \
	done | tee build/records/tolerance.log
	@test $$(grep -c 'tighten=10' build/records/tolerance.log) -eq 6 || { echo "a tolerance run printed no figures"; exit 1; }

# Print the saturation margins of the core and the bias replicas
# The operating bench reads device values, so it runs on the schematic only,
# outside CI. Each row gives I_D, V_DS, V_dsat (PSP's vdss, magnitudes) and
# V_DS - V_dsat at rest, and the folded cascodes again with vo held at 0.69 V,
# the bottom of a 0.5 pC pulse at the fast corner. Margins at rest under
# 50 mV are marked, and so are devices in triode at vo 0.69 V.
MARGIN_CORNERS := tt slow fast
MARGIN_RUN := build/signoff/mitwell-records.sim.operating/spec/operating

margins: $(NETLISTS) FORCE
	@mkdir -p build/records
	@for corner in $(MARGIN_CORNERS); do \
	  signoff sim $(CROSSINGS) operating --corner $$corner --schematic --samples 0 > /dev/null \
	    || { echo "operating failed at $$corner"; exit 1; }; \
	  cp $(MARGIN_RUN)/$$corner/run.log build/records/operating_$$corner.log; \
	done
	@tclsh scripts/margins.tcl $(foreach c,$(MARGIN_CORNERS),--corner $(c) build/records/operating_$(c).log) \
	  --table build/records/margins.md
	@cat build/records/margins.md

# Measure the decay at every trim code and plot it
# This is a record for the datasheet, outside CI, with the extracted
# network. Each corner's table is kept, because the next run empties the
# run folder.
TAU_CORNERS := tt slow fast
TAU_RUN := build/signoff/mitwell-records.sim.tau_codes/spec/tau_codes

tau-codes: $(NETLISTS) layout FORCE
	@mkdir -p build/records
	@for corner in $(TAU_CORNERS); do \
	  signoff sim $(CROSSINGS) tau_codes --corner $$corner --samples 0 | grep "^tau_codes $$corner:" \
	    || { echo "tau_codes failed at $$corner"; exit 1; }; \
	  cp $(TAU_RUN)/$$corner/tau_codes.dat build/records/tau_codes_$$corner.dat; \
	done | tee build/records/tau_codes.log
	@test $$(grep -c . build/records/tau_codes.log) -eq 3 || { echo "a tau_codes run printed no figures"; exit 1; }
	tclsh scripts/plot.tcl --note "make tau-codes of $$(date +%Y-%m-%d), transistors with the four drawn blocks extracted" \
	  --title "Decay against trim code" --x "code" --y "decay (us)" --xrange 0 31 --yrange 0 15 \
	  --log none $(foreach c,$(TAU_CORNERS),--series $(c) build/records/tau_codes_$(c).dat code decay_us 1 1 0) \
	  --out build/records/tau_codes.mvg
	magick mvg:build/records/tau_codes.mvg PNG24:doc/plots/tau_codes.png

# Run the calibrated pulse over temperature at slow and fast
# This is a record outside CI. Each run calibrates itself at its own
# temperature, as a user would at the operating point.
tau-sweep: $(NETLISTS) layout build/rtl/mitwell_seq.vvp FORCE
	@mkdir -p build/records
	@for corner in slow fast; do \
	  signoff sim $(CROSSINGS) tau_sweep --corner $$corner --samples 0 --at temp=-20,0,27,50,85 \
	    | grep "^tau_sweep $$corner" || { echo "tau_sweep failed at $$corner"; exit 1; }; \
	done | tee build/records/tau_sweep.log
	@test $$(grep -c . build/records/tau_sweep.log) -eq 10 || { echo "a tau_sweep run printed no figures"; exit 1; }

# Print the capacitance budgets of the drawn blocks
# This is a record for the datasheet, outside CI. The weights are each
# node's ripple relative to vdd at 1 MHz, from the psrr testbench at fast on
# the calibrated macro with every drawn block extracted, and the
# capacitances come from the same extraction.
BUDGET_RUN := build/signoff/mitwell.sim.psrr/spec/psrr/fast
DRAWN := core buffer rstsw fbnet

budget: $(NETLISTS) layout FORCE
	@mkdir -p build/records
	signoff sim $(CONFIG) psrr --corner fast --samples 0 | grep '^psrr fast:'
	cp $(BUDGET_RUN)/psrr_nodes.raw build/records/psrr_nodes_fast.raw
	signoff extract $(CONFIG) $(DRAWN)
	tclsh scripts/budget.tcl --weights build/records/psrr_nodes_fast.raw \
	  --deck benches/psrr.sp --top spice/mitwell.spice \
	  $(foreach b,$(DRAWN),--block $(b) x$(b) build/extracted/$(b).spice) \
	  --wiring in 100 --wiring xdut.xsplit.xcore.fa 50 --wiring xdut.xsplit.xcore.fb 50 \
	  --wiring xdut.vo 100 --weighted in 0.25 \
	  $(foreach n,pdh pdhb rsth rsthb trim0 trim1 trim2 trim3 trim4 trim0b trim1b trim2b trim3b trim4b,--control xdut.xsplit.$(n) 0.5) \
	  --to-ground xdut.xsplit.vbp 5 --wells fbnet 55 0.25 \
	  --table build/records/budget.md

# Break the noise down by block on the schematic
# This is a record for the datasheet, outside CI. The breakdown names the
# devices of the schematic, which an extracted block renumbers.
noise-blocks: $(NETLISTS) FORCE
	@mkdir -p build/records
	@for corner in tt slow fast; do \
	  signoff sim $(CROSSINGS) noise_blocks --corner $$corner --schematic --samples 0 \
	    | grep "^noise_blocks $$corner:" || { echo "noise_blocks failed at $$corner"; exit 1; }; \
	done | tee build/records/noise_blocks.log

# Run the noise against detector capacitance
# This is a record for the datasheet, outside CI, with every drawn block
# extracted. The enc_hot row adds each point again at 85 C, which the
# record leaves out.
enc-cdet: $(NETLISTS) layout FORCE
	@mkdir -p build/records
	@for corner in tt slow fast; do \
	  signoff sim $(CONFIG) noise --corner $$corner --samples 0 --at cdet=0,2p,5p,10p,20p \
	    | grep -E "^noise $$corner cdet=[^ ]+:" || { echo "noise failed at $$corner"; exit 1; }; \
	done | tee build/records/enc_cdet.log
	@test $$(grep -c . build/records/enc_cdet.log) -eq 15 || { echo "a noise run printed no figures"; exit 1; }

FORCE:

# Redraw the datasheet plots from the last sign-off run
# Each plot names the run by the date of its report.
RUN := build/signoff/mitwell/spec
CORNERS := tt slow fast
RUN_DATE = $(shell date -r build/signoff/mitwell/report.json +%Y-%m-%d)
NOTE = signoff run signoff/mitwell.toml of $(RUN_DATE), transistors with the four drawn blocks extracted
PLOT = tclsh scripts/plot.tcl --note "$(NOTE)"
PLOTS := pulse linearity noise loop loop_phase psrr wake wake_logic

plots:
	@test -f build/signoff/mitwell/report.json || { echo "no sign-off run to plot"; exit 1; }
	@mkdir -p build/plots doc/plots
	$(PLOT) --title "Output pulse, 0.1 pC into 5 pF" \
	  --x "time (us)" --y "output change (mV)" --xrange 0 60 --yrange -220 20 \
	  --log none $(foreach c,$(CORNERS),--series $(c) $(RUN)/pulse/$(c)/pulse.dat time out 1e6 1e3 1) \
	  --out build/plots/pulse.mvg
	$(PLOT) --title "Deviation of the peak from the fitted line" \
	  --x "input charge (pC)" --y "deviation (% of full scale)" --xrange 0 0.5 --yrange -0.3 0.3 \
	  --log none $(foreach c,$(CORNERS),--series $(c) $(RUN)/linearity/$(c)/linearity_points.dat charge deviation_pct 1e12 1 0) \
	  --out build/plots/linearity.mvg
	$(PLOT) --title "Output noise through the 1 us CR-RC chain, 5 pF" \
	  --x "frequency (Hz)" --y "ENC density (e per root Hz)" --xrange 1 1e8 --yrange 1e-5 100 \
	  --log xy $(foreach c,$(CORNERS),--series $(c) $(RUN)/noise/$(c)/weighted.dat frequency shaped_e 1 1 0) \
	  --out build/plots/noise.mvg
	$(PLOT) --title "Loop gain at vo" \
	  --x "frequency (Hz)" --y "loop gain (dB)" --xrange 1e2 1e9 --yrange -40 100 \
	  --log x $(foreach c,$(CORNERS),$(foreach d,0 20,--series "$(c) $(d) pF" $(RUN)/loop/$(c)/loop_$(d)pf.dat frequency loop_db 1 1 0)) \
	  --out build/plots/loop.mvg
	$(PLOT) --title "Loop phase at vo" \
	  --x "frequency (Hz)" --y "phase (deg)" --xrange 1e2 1e9 --yrange -360 0 \
	  --log x $(foreach c,$(CORNERS),$(foreach d,0 20,--series "$(c) $(d) pF" $(RUN)/loop/$(c)/loop_$(d)pf.dat frequency loop_phase 1 1 0)) \
	  --out build/plots/loop_phase.mvg
	$(PLOT) --title "Supply rejection, vdd pin to out" \
	  --x "frequency (Hz)" --y "out over vdd (dB)" --xrange 1e2 1e8 --yrange -80 0 \
	  --log x $(foreach c,$(CORNERS),--series $(c) $(RUN)/psrr/$(c)/psrr_curve.dat frequency rejection_db 1 1 0) \
	  --out build/plots/psrr.mvg
	$(PLOT) --title "Wake-up, sequencer acting" \
	  --x "time (us)" --y "out (V)" --xrange 0 40 --yrange 1.7 2.7 \
	  --log none $(foreach c,$(CORNERS),--series $(c) $(RUN)/wake/$(c)/wake.dat time 'v(out)' 1e6 1 0) \
	  --out build/plots/wake.mvg
	$(PLOT) --title "Sequencer outputs at tt" \
	  --x "time (us)" --y "level (V)" --xrange 0 60 --yrange -0.1 1.4 \
	  --log none $(foreach s,pd rst ready,--series $(s) $(RUN)/wake/tt/wake_logic.dat time 'v($(s))' 1e6 1 0) \
	  --out build/plots/wake_logic.mvg
	for plot in $(PLOTS); do magick mvg:build/plots/$$plot.mvg PNG24:doc/plots/$$plot.png; done
