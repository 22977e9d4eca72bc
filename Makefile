# Humtri build and benches
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))
CORNER ?= typ
SIGNOFF_CONFIG := signoff/humtri.toml
STIMULUS_START_NS := 155
GENERATED_FILES := cells/humtri_ladder.sch cells/humtri_ladder.sym cells/humtri_clktree.sch cells/humtri_clktree.sym \
  spice/humtri_adc.spice \
  benches/convert_stimulus.inc benches/convert_mismatch_stimulus.inc benches/recovery_stimulus.inc

.PHONY: all netlists generated test convert clean crossings crossings-recovery layout extracted model-bench tone-transistors coverage \
  offset-shares

all: netlists cosim generated layout extracted

include mk/logic.mk
include mk/model.mk

# NETLISTS
# xschem needs its own folder under HOME, and a private undo store when several run at once.
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; cat $@.log; exit 1; }

# SLICE LAYOUT
# Magic exits 0 after a script error, so the script exits 1 itself. The LVS schematic is the slice over
# the leaf netlists without their estimate capacitors.
layout: netlists
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/humtri_slice.tcl </dev/null
	tclsh layout/lvs_netlist.tcl

# The macro decks simulate Magic's extraction with its parallel fingers merged (scripts/merge_devices.tcl),
# which signoff/humtri.toml names as the slice's extracted netlist.
extracted: layout
	signoff extract signoff/humtri_slice.toml humtri_slice
	tclsh scripts/merge_devices.tcl build/extracted/humtri_slice.spice build/extracted/humtri_slice_merged.spice

layout-plot: layout
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/humtri_slice.gds -rd png=doc/slice_layout.png

# GENERATED FILES
# Each generated file must equal what its committed generator writes now.
generated:
	@rm -rf build/generated && mkdir -p build/generated
	@cp -r cells spice benches build/generated/
	tclsh scripts/gen_ladder.tcl
	tclsh scripts/gen_clktree.tcl
	tclsh scripts/gen_adc.tcl
	tclsh scripts/gen_stimulus.tcl $(STIMULUS_START_NS)
	@for file in $(GENERATED_FILES); do \
	  cmp -s $$file build/generated/$$file || { echo "$$file differs from its generator's output"; exit 1; }; done

# TESTS
test: cosim
	tclsh tests/run.tcl

# MAIN JOB
# Calibrates the macro and converts the ramp and steps at the typical corner.
convert: all
	signoff sim $(SIGNOFF_CONFIG) convert --corner typ
	gnuplot -e "samples='build/signoff/humtri.sim.convert/spec/convert/typ/convert_samples.txt'; \
	  output='doc/convert_typ.png'; title_text='convert bench, typ, extracted slice'" scripts/plot_convert.gp

clean:
	rm -rf build

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, and the recovery bench
# at typ, fast and ss_hot (ss, 1.08 V, 125 C), outside CI. Results go to build/crossings/results.txt,
# one line a run. Each run has its own folder under build/crossings, so runs can go side by side with
# each other and with other benches. CROSSING_FLAGS=--schematic runs them on the schematic slice.
CROSSING_BENCHES := ladder inmux preamp trimdac trimstep bias frontend tl1 tl2 regen chain step kick clktree slice
CROSSING_CORNERS := slow ff_low ss_bcs ff_wcs ss_hot
CROSSINGS := benches/crossings/crossings.toml

crossings: netlists cosim extracted
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 -j 1 $(CROSSING_FLAGS) --out build/crossings/$$0.$$1 \
	    >build/crossings/$$0.$$1.log 2>&1; echo "exit $$?: $$(head -n 1 build/crossings/$$0.$$1.log)" >>build/crossings/results.txt'
	sort build/crossings/results.txt

crossings-recovery: netlists cosim extracted
	@mkdir -p build/crossings
	@for corner in typ fast ss_hot; do echo $$corner; done | \
	  xargs -P 3 -n 1 sh -c 'signoff sim $(CROSSINGS) recovery --corner $$0 -j 1 $(CROSSING_FLAGS) --out build/crossings/recovery.$$0 \
	    >build/crossings/recovery.$$0.log 2>&1; echo "exit $$?: $$(head -n 1 build/crossings/recovery.$$0.log)"'

# MODEL BENCH
# make model-bench CORNER=slow runs the model bench at one corner (about 10 min on one core) and keeps
# its parameter file as model/params/CORNER.par, which make model-try reads.
model-bench: netlists extracted cosim
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER) -j 1 --out build/model-bench/$(CORNER)
	@mkdir -p model/params
	{ echo "# copied by make model-bench from its run of commit $$(git rev-parse --short HEAD) on $$(date +%F)"; \
	  cat build/model-bench/$(CORNER)/spec/model/$(CORNER)/parameters.par; } >model/params/$(CORNER).par

# OFFSET SHARES
# Each device group's share of the slice's offset spread at slow, at taps 1, 8 and 15 (outside CI,
# about an hour of CPU on three cores); writes doc/offset_shares.rst.
offset-shares: netlists extracted
	signoff sim $(SIGNOFF_CONFIG) offsets --corner slow -j 1 --out build/offset-shares

# TONE ON THE TRANSISTORS
# 64 coherent samples of a 484 MHz tone on the calibrated macro at slow and typ (about 25 min on two
# cores), each beside the model's ENOB for a record of the same length from model/params/CORNER.par.
TONE_CORNERS := slow typ

tone-transistors: netlists extracted cosim
	@rm -rf build/tone && mkdir -p build/tone
	@for corner in $(TONE_CORNERS); do echo $$corner; done | \
	  xargs -P 2 -n 1 sh -c 'signoff sim $(SIGNOFF_CONFIG) tone --corner $$0 -j 1 --out build/tone/$$0 >build/tone/$$0.log 2>&1; \
	    echo "transistors $$0 exit $$?: $$(head -n 1 build/tone/$$0.log)" >>build/tone/results.txt'
	@for corner in $(TONE_CORNERS); do \
	  tclsh scripts/model_run.tcl model/params/$$corner.par build/model/tone-$$corner --record tone --samples 64 \
	    >build/tone/model-$$corner.log 2>&1; \
	  echo "model $$corner exit $$?: $$(grep -E '^(enob_bits|enob_ideal_bits|tone_frequency_mhz) =' build/tone/model-$$corner.log | tr '\n' ' ')" \
	    >>build/tone/results.txt; done
	cat build/tone/results.txt

# BLOCK BENCHES
# make bench-preamp CORNER=slow prints what the block bench measures at one corner, on the extracted slice.
bench-%: netlists extracted
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)

# COVERAGE
# The selfcal bench's 30 draws at typ and at fast with 1.08 V and 125 C, which the sign-off leaves
# out (it judges them at slow). About 60 CPU minutes a corner; JOBS runs that many draws at once.
JOBS ?= 4

coverage: netlists extracted cosim
	@rm -rf build/coverage && mkdir -p build/coverage
	signoff sim $(SIGNOFF_CONFIG) selfcal --corner typ --samples 30 -j $(JOBS) --out build/coverage/typ \
	  >build/coverage/typ.log 2>&1; tail -n 12 build/coverage/typ.log
	signoff sim $(SIGNOFF_CONFIG) selfcal --corner fast --at vdd=1.08 --at temp=125 --samples 30 -j $(JOBS) \
	  --out build/coverage/fast_low >build/coverage/fast_low.log 2>&1; tail -n 12 build/coverage/fast_low.log
