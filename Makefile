SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rolvad.toml
RANGE ?= far
VDD ?= 1.08
FAR := $(if $(filter near,$(RANGE)),0,1)
JOBS ?= $(shell nproc)
SAMPLES ?= 20
SILENCE_SAMPLES ?= 40
LEVEL ?= -12
SWEEP_FRAMES ?= 1000
MODEL_RUN = $$(dirname $$(ls build/model/typ-$(1)/spec/model_frames/*/model.params))

.PHONY: all netlist rtl phases layout model-build layout-png stimuli typ corners range-corners mc crossings seq seq-bench seq-reset unit test core model model-sweep datasheet clean energy-mc silence core-corners flow

all: netlist rtl layout model-build

netlist: $(NETLISTS)

# xschem leaves its top cell commented out; the blocks above include it as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

rtl: build/rtl/seq_cosim.vvp phases

build/rtl/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# phase table of the core benches, recorded from the sequencer, and the sources cut from it
phases: build/phases/core_phases.inc build/phases/beta_phases.inc

build/rtl/seq_phases.txt: rtl/seq.sv tb/seq_phases_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/seq_phases.vvp $^
	vvp -n build/rtl/seq_phases.vvp +table=$@.tmp > build/rtl/seq_phases.log
	mv $@.tmp $@

build/phases/%_phases.inc: build/rtl/seq_phases.txt benches/phases.tcl
	@mkdir -p build/phases
	tclsh benches/phases.tcl $* $< $@

# real-number model with the sequencer beside it
model-build: build/model/rolvad_run.vvp

build/model/rolvad_run.vvp: model/rolvad.sv model/rolvad_core.sv model/rolvad_run.sv rtl/seq.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

stimuli:
	tclsh tests/cases/gen_frames.tcl
	tclsh tests/cases/gen_range.tcl

# whole detector on transistors
# the table is printed even where a row is missed, and the target then fails with signoff's status
typ: all
	status=0; signoff sim $(CONFIG) frames --corner typ --at far=$(FAR) -j $(JOBS) | tee build/typ.log || status=$$?; \
	tclsh benches/frames_table.tcl build/signoff/rolvad.sim.frames; exit $$status

corners: all
	signoff sim $(CONFIG) frames --corner typ,slow_cold,fast_hot --at far=$(FAR) -j $(JOBS) | tee build/corners.log

# range changes at the extreme corners, recorded in doc/range_change.md
range-corners: all
	signoff sim $(CONFIG) range_change --corner slow_cold,fast_hot --at incm=0,1 -j $(JOBS) | tee build/range_change.log

# r_eff of every sample by bisection; the CI row decides in_band at the band edges alone
mc: all
	THRESHOLD_SEARCH=flip signoff sim $(CONFIG) threshold --corner slow_cold --at vdd=$(VDD) --samples 40 -j $(JOBS) --out build/signoff/mc | tee build/mc.log

# energy path over mismatch at typical, both ranges
energy-mc: all
	signoff sim $(CONFIG) energy_steps --corner typ --at far=0,1 --samples $(SAMPLES) -j $(JOBS) | tee build/energy_mc.log

# silence over mismatch samples at both extremes, results in doc/silence.md
silence: all
	signoff sim $(CONFIG) silence --corner slow_cold,fast_hot --samples $(SILENCE_SAMPLES) -j $(JOBS) --out build/signoff/silence | tee build/silence.log

# the decision core's own benches at the three corners
core-corners: all
	for bench in beta floor silence nlbuf_ac threshold_full; do \
	    signoff sim $(CONFIG) $$bench --corner typ,slow_cold,fast_hot -j $(JOBS) --out build/signoff/core-$$bench; \
	done | tee build/core-corners.log

# each block's shortest bench at the crossings of the ranges, results in doc/crossings.md
CROSSINGS := slow_cold_high,slow_hot,fast_hot_low,fast_cold,slow_bcs,fast_wcs

crossings: all
	( status=0; for bench in pga_ac int_ac energy_steps nlbuf_ac beta startup; do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings-$$bench || status=1; \
	done; exit $$status ) | tee build/crossings.log

# sequencer benches in Icarus
seq: seq-bench seq-reset

seq-bench:
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/seq_tb.vvp rtl/seq.sv model/rolvad_core.sv tb/seq_tb.sv
	@vvp -n build/rtl/seq_tb.vvp | tee build/rtl/seq_tb.log | grep -v '^frame '

seq-reset:
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/seq_reset.vvp rtl/seq.sv tb/seq_reset_tb.sv
	@vvp -n build/rtl/seq_reset.vvp | tee build/rtl/seq_reset.log

# sequencer through the stock OpenROAD flow, slack at slow and fast, power at typical
flow:
	tclsh flow/seq_flow.tcl

# measurement scripts and reference equations
unit:
	@for test in tests/*_test.tcl; do echo "== $$test"; tclsh $$test | tail -1; done

test: all unit
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS); \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# decision core: drawn in Magic, then DRC, LVS, extraction and its own row in signoff/core.toml,
# then the core's benches at typ on the extracted netlist
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^magic drc errors: 0$$' build/layout/drc.txt || { cat build/layout/drc.txt; exit 1; }

# the layout figures of doc/core_layout.md, from the GDS of this revision
layout-png: layout
	$(PYTHON_EXE) layout/render.py

core: all
	signoff run signoff/core.toml -j $(JOBS) | tee build/core.log
	for bench in beta floor threshold_full; do \
	    signoff sim $(CONFIG) $$bench --corner typ -j $(JOBS) --out build/signoff/core-typ-$$bench; \
	done | tee build/core-typ.log

# real-number model at typ: on a recording (INPUT=speech.wav LEVEL=-12), else the model benches.
# model_frames leaves the parameters of its corner in its run folder.
model:
ifdef INPUT
	@mkdir -p build/model
	@rm -f build/model/input_$(RANGE).txt build/model/recording_$(RANGE).txt
	tclsh model/wav_input.tcl $(INPUT) $(LEVEL) $(RANGE) build/model/input_$(RANGE).txt
	$(MAKE) -s all
	signoff sim $(CONFIG) model_frames --corner typ --at far=$(FAR) -j 1 --out build/model/typ-$(RANGE) \
	    > build/model/typ-$(RANGE).log || { tail -5 build/model/typ-$(RANGE).log; exit 1; }
	run=$(call MODEL_RUN,$(RANGE)); \
	tclsh model/recording.tcl build/model/rolvad_run.vvp $$run/model.params build/model/input_$(RANGE).txt $(RANGE) \
	    build/model/recording_$(RANGE).log | tee build/model/recording_$(RANGE).txt
else
	$(MAKE) -s all
	signoff sim $(CONFIG) model --corner typ --at far=$(FAR) -j $(JOBS) --out build/model/model-$(RANGE)
	signoff sim $(CONFIG) model_frames --corner typ --at far=$(FAR) -j $(JOBS) --out build/model/typ-$(RANGE)
endif

# flag rate of the model on synthetic speech against level and SNR, both ranges, typ parameters
model-sweep: all
	@mkdir -p build/model
	for range in far near; do \
	    far=$$([ $$range = far ] && echo 1 || echo 0); \
	    signoff sim $(CONFIG) model_frames --corner typ --at far=$$far -j 1 --out build/model/typ-$$range \
	        > build/model/typ-$$range.log || { tail -5 build/model/typ-$$range.log; exit 1; }; \
	    run=$(call MODEL_RUN,$$range); \
	    tclsh model/sweep.tcl build/model/rolvad_run.vvp $$run/model.params $$range build/model/sweep_$$range.txt $(SWEEP_FRAMES) || exit 1; \
	done

# doc/datasheet.md and its plots from the last signoff run of signoff/rolvad.toml and the model's sweeps
datasheet:
	@test -s build/signoff/rolvad/report.json || { echo "make datasheet: no signoff run in build/signoff/rolvad; run make test first"; exit 1; }
	@test -s build/model/sweep_far.txt && test -s build/model/sweep_near.txt || $(MAKE) model-sweep
	tclsh doc/datasheet.tcl

clean:
	rm -rf build
