PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

CELLS := odeum_bias odeum_trim odeum_ramp odeum_ota odeum_comp odeum_latch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/odeum_wake.toml

NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlists schematics seq layouts test signoff osc lock clean

all: netlists seq schematics layouts

# ---- Set-up -------------------------------------------------------------------------
# The EDA tools and the PDK come with the machine; Debian gives the rest.

setup:
	@if ! command -v gnuplot > /dev/null || ! command -v tclsh > /dev/null; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends \
	    tcl tcllib gnuplot-nox > /dev/null; fi
	@for tool in ngspice xschem yosys iverilog vvp tclsh signoff gnuplot; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p $(HOME)/.xschem

# ---- Leaf cells -------------------------------------------------------------------

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# The generators write their sheets again into build/sch, which sign-off compares
# with the committed ones.
GENERATORS := odeum_comp_sch odeum_ota_sch odeum_ramp_latch_sch odeum_bias_sch gen_trim

schematics: | build
	@mkdir -p build/sch
	@for generator in $(GENERATORS); do \
	  SHEET_DIR=build/sch tclsh scripts/$$generator.tcl || exit 1; done

# ---- Layouts ----------------------------------------------------------------------
# Each script places the kit's devices and draws the wiring of one cell in Magic.
# The .mag files and the generated device cells land in build/layout.

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/odeum_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layouts: $(LAYOUT_CELLS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/drawing.tcl | build
	@mkdir -p build/layout
	rm -f build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.magic.log 2>&1 < /dev/null \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -f $@ || { echo "$@: the layout script wrote no $*.mag"; tail -20 build/layout/$*.magic.log; exit 1; }

# ---- Sequencer --------------------------------------------------------------------

seq: build/odeum_seq.spice

build/odeum_seq.v: rtl/odeum_seq.sv scripts/synth_seq.tcl | build
	yosys -q -c scripts/synth_seq.tcl -l build/odeum_seq.yosys.log

build/odeum_seq.spice: build/odeum_seq.v scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl $< $@

build:
	mkdir -p build

# ---- Checks -----------------------------------------------------------------------

test: setup all
	tclsh tests/all.tcl

lock:
	signoff lock

signoff: all
	signoff run $(CONFIG)

# ---- Main job ---------------------------------------------------------------------

osc: setup all
	tclsh scripts/osc_typical.tcl

# ---- Runs outside CI, results recorded in doc/runs ----------------------------------

REVIEW_RUNS := mirror-unbalance ota-dc wake-supply-ramp wake-en-fall block-currents

.PHONY: design-review-runs $(REVIEW_RUNS)
design-review-runs: $(REVIEW_RUNS)

$(REVIEW_RUNS): setup all
	tclsh scripts/record_run.tcl $(subst -,_,$@)

# Crossings of the specification's ranges, the wake bench at the ends of the trim range,
# at each corner's trimmed code and on mismatch samples, the trim search, the spread
# row's osc runs and the comparator on mismatch samples. Each writes doc/runs.
CROSSINGS := ss-cold-low ff-hot-low ss-rc-low ff-rc-high
WAKE_CODES := tt-code0 tt-code63 ss-code0 ss-code63 ff-code0 ff-code63
WAKE_TRIMMED := tt ss ff

.PHONY: crossings wake-codes wake-trimmed wake-samples trim-samples spread-samples comp-samples
crossings: $(CROSSINGS:%=crossing-%)
wake-codes: $(WAKE_CODES:%=wake-%)
wake-trimmed: $(WAKE_TRIMMED:%=wake-trimmed-%)
trim-samples: trim-samples-ss trim-samples-ff

crossing-%: setup all
	tclsh scripts/record_run.tcl crossing $(subst -,_,$*)

wake-trimmed-%: setup all
	tclsh scripts/record_run.tcl wake_trimmed $*

wake-%: setup all
	tclsh scripts/record_run.tcl wake_code $(subst -code, ,$*)

wake-samples: setup all
	tclsh scripts/record_run.tcl wake_samples

spread-samples: setup all
	tclsh scripts/record_run.tcl spread_samples

comp-samples: setup all
	tclsh scripts/record_run.tcl comp_samples

trim-samples-%: setup all
	tclsh scripts/record_run.tcl trim_samples $*

clean:
	rm -rf build spec
