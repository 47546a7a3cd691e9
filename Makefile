# =============================================================================
# Makefile          build and run the sdm modulator
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
PYTHON   ?= python3

export TMPDIR := /tmp

.PHONY: all cells seq cosim model layout extract plots clean

all: cells seq cosim model layout extract

# -----------------------------------------------------------------------------
# Leaf cells from xschem
# -----------------------------------------------------------------------------
# Each cell is netlisted as a subcircuit. A private HOME keeps parallel xschem
# runs from racing on ~/.xschem.

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# The clock generator is drawn from the gate cells, whose subcircuits its
# netlist carries.
GATES := sdm_inv sdm_nand2 sdm_nand3 sdm_nor2 sdm_pass
build/cells/sdm_clkgen.spice: $(foreach gate,$(GATES),cells/$(gate).sch cells/$(gate).sym)

# -----------------------------------------------------------------------------
# Sequencer
# -----------------------------------------------------------------------------
# Yosys maps rtl/sdm_seq.sv onto the kit's cells. The netlist carries copies of
# the kit's cell subcircuits, taken at build time, with junction areas added.

seq: build/seq/sdm_seq.spice

build/seq/sdm_seq.spice: rtl/sdm_seq.sv scripts/synth_seq.sh scripts/seq_spice.py
	PDK_ROOT=$(PDK_ROOT) sh scripts/synth_seq.sh

# -----------------------------------------------------------------------------
# Co-simulated sequencer
# -----------------------------------------------------------------------------
# The 256-cycle decks run the synthesised sequencer logic in Icarus on the
# kit's Verilog cell models, and a copy of the top level that instantiates
# that view. The flip-flops switch one tick (1 ps) after their clock, so
# that they sample ahead of the clock gate's output as the real cells do.
# A longer delay would let Icarus run ahead of ngspice, which cannot be
# undone when ngspice rejects a step; d_cosim adds the cells' delay instead.

KIT_VERILOG   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
COSIM_FLAGS   := -g2012 -DFUNCTIONAL -DUNIT_DELAY='\#0.001'
COSIM_SOURCES := benches/sdm_seq_cosim.sv build/seq/sdm_seq.v \
                 $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

cosim: build/seq/sdm_seq_cosim.vvp build/seq/sdm_cosim.spice

build/seq/sdm_seq_cosim.vvp: benches/sdm_seq_cosim.sv build/seq/sdm_seq.spice Makefile
	iverilog $(COSIM_FLAGS) -s sdm_seq_cosim -o $@ $(COSIM_SOURCES)

# The reset bench compiles the view exactly as the decks load it, with the
# bench as its top level.
build/tests/seq_cosim/tb_sdm_seq_cosim.vvp: tests/seq/tb_sdm_seq_cosim.sv \
    tests/seq/wake_checks.svh benches/sdm_seq_cosim.sv build/seq/sdm_seq.spice Makefile
	@mkdir -p $(@D)
	iverilog $(COSIM_FLAGS) -Itests/seq -s tb_sdm_seq_cosim -o $@ $(COSIM_SOURCES) $<

build/seq/sdm_cosim.spice: spice/sdm.spice
	@mkdir -p build/seq
	{ echo "* written by make from spice/sdm.spice, with the co-simulated sequencer"; \
	  sed 's/ sdm_seq$$/ sdm_seq_cosim/' $<; } > $@
	@test "$$(grep -c ' sdm_seq_cosim$$' $@)" = 1 || { echo "$@: no single sequencer"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------
# The benches compile the model into their own run folders; this build only
# checks that it compiles.

MODEL_SOURCES := model/sdm_model.sv model/sdm_model_run.sv

model: build/model/sdm_model_run.vvp

build/model/sdm_model_run.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# -----------------------------------------------------------------------------
# Layout of the first integrator
# -----------------------------------------------------------------------------
# Each script under layout/ draws one cell in Magic, run from build/layout so
# that the top cell finds the blocks' .mag files there.

MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_BLOCKS := sdm_tg sdm_ota1 sdm_cmfb

layout: build/layout/sdm_int1.gds

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.gds build/layout/$*.ports
	cd build/layout && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -f $@ || { echo "$@ was not written"; tail -20 build/layout/$*.log; exit 1; }

build/layout/sdm_int1.gds: layout/sdm_int1.tcl $(LAYOUT_BLOCKS:%=build/layout/%.mag)
	@rm -f $@ build/layout/sdm_int1.mag build/layout/sdm_int1.ports
	cd build/layout && $(MAGIC) $(CURDIR)/$< > sdm_int1.log 2>&1 < /dev/null || { tail -20 sdm_int1.log; exit 1; }
	@test -f $@ || { echo "$@ was not written"; tail -20 build/layout/sdm_int1.log; exit 1; }

# The decks simulate Magic's extraction of sdm_int1, as signoff extract
# writes it, with each device's fingers joined into one multi-finger device
# and the dummies dropped. The drawn fingers cost a fifth more time in every
# whole-modulator run, and the joined netlist is the same circuit.

extract: build/extracted/sdm_int1_merged.spice

build/extracted/sdm_int1_merged.spice: build/layout/sdm_int1.gds scripts/merge_fingers.py \
    signoff/int1.toml spice/sdm_int1.spice spice/sdm_sampler.spice $(NETLISTS)
	@rm -f $@ build/extracted/sdm_int1.spice
	signoff extract signoff/int1.toml sdm_int1
	$(PYTHON) scripts/merge_fingers.py build/extracted/sdm_int1.spice $@

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------
# Committed; make plots renews them. The model's curves come from its block
# simulations at SWEEP_CORNER, the wake-up from the wakeup deck at tt.

SWEEP_CORNER ?= ss_hot
SWEEP_RUN    := build/signoff/model-sweeps/spec/model/$(SWEEP_CORNER)
PLOTS        := doc/sdm_int1_layout.png doc/sdm_wakeup.png doc/sdm_spectrum.png \
                doc/sdm_sndr_level.png

plots: $(PLOTS)

doc/sdm_int1_layout.png: build/layout/sdm_int1.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

doc/sdm_wakeup.png: scripts/plot_wakeup.py | all
	signoff sim signoff/sdm.toml wakeup --corner tt --at mode=0 --out build/signoff/plot-wakeup
	$(PYTHON) scripts/plot_wakeup.py build/signoff/plot-wakeup/spec/wakeup/tt_mode_0.0/wakeup.txt $@ \
	  --title "whole modulator waking at tt, 5 MS/s, +0.5 FS (schematic, extracted int1)"

doc/sdm_spectrum.png doc/sdm_sndr_level.png &: scripts/model_sweeps.py | all
	$(MAKE) model-sweeps

# model-sweeps: SNDR against input level in both modes, the spectra at
# -6 dBFS and the 256-cycle density over 40 window starts, from the model
# with the block parameters and offsets measured at SWEEP_CORNER.
model-sweeps: all
	signoff sim signoff/sdm.toml model --corner $(SWEEP_CORNER) --out build/signoff/model-sweeps
	$(PYTHON) scripts/model_sweeps.py $(SWEEP_RUN) --out build/model-sweeps \
	  --label "$(SWEEP_CORNER)" --levels-png doc/sdm_sndr_level.png \
	  --spectrum-png doc/sdm_spectrum.png | tee build/model-sweeps.log

# offset-population: 200 seeded mismatch draws of OTA1 in each mode and of
# the comparator at each of the sign-off's corners, against the offsets of
# the model bench, from studies/sdm_studies.toml, which CI does not
# run. Log: build/signoff/offset-population.log.
POPULATION_CORNERS := tt,ss_cold,ss_hot,ff_hot

# signoff_sim CONFIG, BENCH, NAME, OPTIONS: one bench of CONFIG into
# build/signoff/NAME, with its log kept beside it and printed, and
# signoff's exit status
signoff_sim = signoff sim $(1) $(2) -j $(JOBS) $(4) --out build/signoff/$(3) \
  > build/signoff/$(3).log 2>&1; status=$$?; cat build/signoff/$(3).log; exit $$status

offset-population: all
	@mkdir -p build/signoff
	$(call signoff_sim,studies/sdm_studies.toml,offset_population,offset-population,--corner $(POPULATION_CORNERS))

# int2-pole: the second integrator's own pole over 24 cycles in both modes
# at POLE_CORNERS, from studies/sdm_studies.toml. Log:
# build/signoff/int2-pole.log.
POLE_CORNERS ?= ff_hot

int2-pole: all
	@mkdir -p build/signoff
	$(call signoff_sim,studies/sdm_studies.toml,int2_pole,int2-pole,--corner $(POLE_CORNERS))

# model-ideal: the ideal loop on five tone bins, without and with the resonator
model-ideal: model
	$(PYTHON) scripts/run_model.py --build build/model ideal --g 0
	$(PYTHON) scripts/run_model.py --build build/model ideal --g 0.01

# -----------------------------------------------------------------------------
# Sequencer through the kit's OpenROAD flow
# -----------------------------------------------------------------------------
# The sign-off's seq_flow bench does the same in its run folder.

flow:
	sh flow/seq_flow.sh build/flow

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Runs and tests
# -----------------------------------------------------------------------------
# run: the whole modulator at tt on a +0.5 FS input, 5 MS/s.
# test: the project's own tests, then the whole sign-off of every
# configuration in signoff/.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test signoff mode-change phase-loads density-kit density-compare density-settings crossings \
        model-sweeps model-ideal offset-population int2-pole flow

run: all
	signoff sim signoff/sdm.toml density --corner tt --samples 0 --at mode=0 --at vin=0.5

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# mode-change: the whole modulator with its mode pin toggled while running,
# at tt from each mode. Its figures go to build/signoff/mode-change.
mode-change: all
	signoff sim signoff/sdm.toml modechange --corner tt --at mode=0,1 \
	  --out build/signoff/mode-change

# phase-loads: the load that each clock line drives at tt, which sizes the
# clock generator's drivers. Its figures go to build/signoff/phase-loads.
phase-loads: all
	signoff sim signoff/sdm.toml phase_loads --corner tt --out build/signoff/phase-loads

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# density-kit: the 256-cycle runs with every cell on transistors at trtol = 1,
# at every corner in both modes and at both inputs, then the mismatch samples
# of the sign-off at tt. density-compare: the same corners, modes and inputs
# as the sign-off makes them, against the last density-kit. Their logs go to
# build/signoff/density-kit.log, density-kit-samples.log and
# density-cosim.log.
COMPARE := --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at mode=0,1 --at vin=0.5,-0.5
JOBS    ?= $(shell nproc)

# density_sim NAME, OPTIONS: the density bench into build/signoff/NAME
density_sim = $(call signoff_sim,signoff/sdm.toml,density,$(1),$(2))

density-kit: all
	@mkdir -p build/signoff
	$(call density_sim,density-kit,-D sequencer=kit $(COMPARE))
	$(call density_sim,density-kit-samples,-D sequencer=kit --corner tt --at mode=0)

density-compare: all
	@mkdir -p build/signoff
	$(call density_sim,density-cosim,$(COMPARE))
	$(PYTHON) scripts/compare_density.py build/signoff/density-kit.log \
	  build/signoff/density-cosim.log

# density-settings: the 256-cycle runs as the sign-off makes them in this
# tree, against the same runs from the sources of commit REF (default HEAD,
# so run it before committing new settings), built in build/ref: every
# corner, mode and input, then the mismatch samples at tt, whose figures
# scripts/sample_lines.py reads from their run folders. A sample's runs are
# judged as the grid's. Logs: build/signoff/density-ref-all.log and
# density-new-all.log.
REF     ?= HEAD
SAMPLES := --corner tt --at mode=0

# density_all SIDE, FOLDER: the grid's log of SIDE with the run lines of the
# samples under FOLDER, into build/signoff/density-SIDE-all.log
density_all = { cat build/signoff/density-$(1).log; $(PYTHON) scripts/sample_lines.py $(2); } \
  > build/signoff/density-$(1)-all.log

density-settings: all
	rm -rf build/ref && mkdir -p build/ref build/signoff
	git archive $(REF) | tar -x -C build/ref
	$(MAKE) -C build/ref all
	cd build/ref && signoff sim signoff/sdm.toml density -j $(JOBS) $(COMPARE) \
	  --out build/signoff/density > ../signoff/density-ref.log 2>&1
	cd build/ref && signoff sim signoff/sdm.toml density -j $(JOBS) $(SAMPLES) \
	  --out build/signoff/density-samples > ../signoff/density-ref-samples.log 2>&1
	$(call density_sim,density-new,$(COMPARE))
	$(call density_sim,density-new-samples,$(SAMPLES))
	$(call density_all,ref,build/ref/build/signoff/density-samples/spec/density)
	$(call density_all,new,build/signoff/density-new-samples/spec/density)
	$(PYTHON) scripts/compare_density.py build/signoff/density-ref-all.log \
	  build/signoff/density-new-all.log

# crossings: each block's shortest bench at the crossings of the
# specification's ranges, from crossings/sdm_crossings.toml, which CI does
# not run. Each bench's figures and row verdicts go to
# build/signoff/crossings/BENCH.log, and a failing row does not stop the rest.
CROSSING_BENCHES := ota1 ota2 cmfb comp comp_offset clkgen bias sequencer settling wakeup
CROSSING_CORNERS := ff_hot_lowv,ss_cold_fastrc,ff_hot_slowrc,sf_cold,fs_cold,sf_hot,fs_hot

crossings: all
	@mkdir -p build/signoff/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim crossings/sdm_crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	    -j $(JOBS) --out build/signoff/crossings/$$bench \
	    > build/signoff/crossings/$$bench.log 2>&1; \
	  echo "signoff sim exit status $$?" >> build/signoff/crossings/$$bench.log; \
	  grep -E '^row |exit status' build/signoff/crossings/$$bench.log; \
	done

