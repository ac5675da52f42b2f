CORNER ?= tt
TEMP ?= 27
VTX ?= 1.8
CONFIG := signoff/biax_tier.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CORNER_LIST = $(subst $(space),$(comma),$(CORNERS))
BENCHES := stream gap testmode offset regulation quiescent stability startup power rectifier holdopen sequence
PHASES ?= 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2
PHASE_LIST = $(subst $(space),$(comma),$(addsuffix n,$(PHASES)))
JOBS ?= 8
empty :=
space := $(empty) $(empty)
comma := ,
PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC := build/logic

export TMPDIR ?= /tmp

.PHONY: all logic layout stimulus sim corners mc testmode phase gaps plots model datasheet flow crossed test clean

all: logic layout

logic: $(LOGIC)/biax_logic.vvp $(LOGIC)/biax_logic.spice

$(LOGIC)/cells.lib: $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(LOGIC)
	cp $< $@

$(LOGIC)/biax_logic.v $(LOGIC)/biax_logic.json: rtl/biax_logic.sv flow/synth.ys $(LOGIC)/cells.lib
	yosys -q -l $(LOGIC)/synth.log -s flow/synth.ys

$(LOGIC)/biax_logic.spice: $(LOGIC)/biax_logic.json biax/netlist.py
	$(PYTHON) -m biax.netlist $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# the kit's cell models need a timescale, which the netlist does not carry
$(LOGIC)/biax_logic.vvp: $(LOGIC)/biax_logic.v
	printf '`timescale 1ns / 1ps\n' > $(LOGIC)/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s biax_logic \
	  $(KIT_CELLS)/verilog/primitives.v $(KIT_CELLS)/verilog/sky130_fd_sc_hd.v $(LOGIC)/timescale.v $<

stimulus:
	$(PYTHON) -m biax.stimulus benches/prbs_carrier.inc

sim: logic layout
	signoff sim $(CONFIG) stream --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VTX) \
	  | tee build/sim.log | grep -o 'rail_min=[^,]*\|rail_max=[^,]*\|rect_peak=[^,]*\|bit_errors=[^,]*'

corners: logic layout
	for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner | head -n 1 || exit 1; done; done

mc: layout
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 30 | tail -n 3 || exit 1; done
	signoff sim $(CONFIG) regulation --corner tt --samples 30 | tail -n 3

testmode: logic layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) testmode --corner $$corner | head -n 1 || exit 1; done

# one sweep a corner, the phase steps in parallel
phase: logic layout
	mkdir -p build/phase
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) stream --corner $$corner --at clk_phase=$(PHASE_LIST) -j $(JOBS) \
	    --out build/phase/$$corner > build/phase/$$corner.log; \
	  grep -q '^stream ' build/phase/$$corner.log || exit 1; \
	done
	cat $(foreach corner,$(CORNERS),build/phase/$(corner).log) | $(PYTHON) -m biax.phase | tee build/phase/window.txt

plots: logic layout
	signoff sim $(CONFIG) stream --corner ff_cold --out build/plots/stream_ff_cold -j 1 | head -n 1
	$(PYTHON) -m biax.plots build/plots/stream_ff_cold/spec/stream/ff_cold/stream.dat doc/startup_ff_cold.png \
	  --title "start-up at ff_cold, stream bench, extracted core"

# longer gaps of the carrier after release and a weak spell, at every corner
GAP_LENGTHS ?= 70n,250n
WEAK_SPELL ?= gap_ns=400n gap_level=0.6
gaps: logic layout
	mkdir -p build/gaps
	signoff sim $(CONFIG) gap --corner $(CORNER_LIST) --at gap_ns=$(GAP_LENGTHS) -j $(JOBS) \
	  --out build/gaps/stopped > build/gaps/stopped.log; grep -q '^gap ' build/gaps/stopped.log
	signoff sim $(CONFIG) gap --corner $(CORNER_LIST) $(addprefix --at ,$(WEAK_SPELL)) -j $(JOBS) \
	  --out build/gaps/weak > build/gaps/weak.log; grep -q '^gap ' build/gaps/weak.log
	grep -h -e '^gap ' -e '^row .*missed' build/gaps/stopped.log build/gaps/weak.log | tee build/gaps/summary.txt

# the link model, fitted from its own block runs at each corner
MODEL_FIGURES := rail_min long_rail_min long_ripple_mv ber_log10
model: logic layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS) --out build/model \
	  > build/model.log || true
	for corner in $(CORNERS); do \
	  line="$$corner:"; \
	  for figure in $(MODEL_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = //p" build/model/spec/model/$$corner/command.log); \
	    [ -n "$$value" ] || { echo "$$corner: no $$figure, see build/model.log"; exit 1; }; \
	    line="$$line $$figure=$$value"; \
	  done; \
	  echo "$$line"; \
	done

# the kit's stock place-and-route flow on the logic, into build/flow
flow:
	bash flow/run.sh

# from the last `signoff run signoff/biax_tier.toml` and `make phase`, or the folders SIGNOFF_RUN and
# PHASE_RUN name; RUN_NAME and PHASE_NAME say how the text names them, by default the checkout's commit
SIGNOFF_RUN ?= build/signoff/biax_tier
PHASE_RUN ?= build/phase
RUN_NAME ?=
PHASE_NAME ?=
datasheet:
	$(PYTHON) -m biax.datasheet --run $(SIGNOFF_RUN) --phase $(PHASE_RUN) --name '$(RUN_NAME)' --phase-name '$(PHASE_NAME)'

test: logic
	$(PYTHON) -m pytest -q tests

LAYOUT := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	mkdir -p $(LAYOUT)
	$(LAYOUT_PYTHON) layout/sense_amp.py $(LAYOUT)/sense_amp.gds doc/sense_amp_layout.png

clean:
	rm -rf build

# crossings outside the locked corners, run by hand and recorded in doc/corners.rst
CROSSED := benches/crossed.toml
CROSSINGS := ss_cold_low ff_hot_1v62 ff_cold_high tt_cold tt_hot sf_cold sf_hot fs_cold fs_hot
SKEWS := sf fs
CROSSED_BENCHES := startup regulation stability sequence holdopen testmode rectifier stream
SKEW_BENCHES := regulation holdopen

crossed: logic layout
	for corner in $(CROSSINGS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim $(CROSSED) $$bench --corner $$corner --out build/sim/crossed/$$bench-$$corner -j 1 || exit 1; done; done
	for corner in $(SKEWS); do for bench in $(SKEW_BENCHES); do \
	  signoff sim $(CROSSED) $$bench --corner $$corner --out build/sim/crossed/$$bench-$$corner -j 1 || exit 1; done; done
	for corner in $(CROSSINGS) $(SKEWS); do \
	  signoff sim $(CROSSED) offset --corner $$corner --samples 0 --out build/sim/crossed/offset0-$$corner -j 1 || exit 1; \
	  signoff sim $(CROSSED) offset --corner $$corner --samples 30 --out build/sim/crossed/offset-$$corner -j 1 || exit 1; done
