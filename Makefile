# ----------------------------------------------------------------------------
# Makefile  build, tests, sign-off and demo of the rotator
# ----------------------------------------------------------------------------
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/rotator.toml
VMCORE  := signoff/vmcore.toml
RTL     := rtl/decoder.sv rtl/decoder_cosim.sv rtl/decoder_table.svh

.PHONY: all deps build layout picture table check-table test signoff plot pending demo budget crossed paffit pafwindow ci clean

all: build

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# ----------------------------------------------------------------------------
# build
# ----------------------------------------------------------------------------
build: build/decoder.vvp check-table

build/decoder.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -I rtl -o $@.tmp rtl/decoder_cosim.sv rtl/decoder.sv
	mv $@.tmp $@

table:
	$(PYTHON) -m model.weights rtl/decoder_table.svh

# always redrawn, so that a patched script is never judged on an old GDS
layout:
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/vmcore.py build/gds/vmcore.gds

picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/vmcore.gds doc/vmcore_layout.png --width 560

# the committed table must be the generator's
check-table:
	@mkdir -p build
	$(PYTHON) -m model.weights build/decoder_table.svh
	cmp build/decoder_table.svh rtl/decoder_table.svh

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(VMCORE) || status=1; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# the plot is drawn from the sign-off run's own function waves, so a broken
# plot step fails CI
plot:
	@mkdir -p build
	$(PYTHON) -m model.plots phase build/signoff/rotator/spec/function/tt build/phase_vs_code.png

ci: deps build test signoff plot pending

# ----------------------------------------------------------------------------
# design runs
# ----------------------------------------------------------------------------
budget:
	$(PYTHON) -m model.budget

# the schematic, so that the demo needs no layout tools
demo: deps build
	signoff sim $(CONFIG) function --corner tt --schematic -j 1
	$(PYTHON) -m model.plots phase build/signoff/rotator.sim.function/spec/function/tt doc/phase_vs_code.png

# each block's shortest bench once at the four crossed corners, outside CI
CROSSED := slow_hot fast_cold tt_wcs tt_bcs
crossed: build
	@for corner in $(CROSSED); do \
	  for bench in frontquick filterload loopgain limiter; do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# filter fit on the front end at tt, slow_cold and fast_hot (60 runs, about 45 minutes)
paffit: build layout
	$(PYTHON) -m model.paf_fit fit build/paffit

# filter shape for the widest trim window common to tt, slow and fast, from
# front-end runs at 27 C and at the four temperature and supply crossings
# (about 15 minutes)
pafwindow: build layout
	$(PYTHON) -m model.paf_window sweep build/pafwindow
	$(PYTHON) -m model.paf_window fit build/pafwindow

clean:
	rm -rf build
