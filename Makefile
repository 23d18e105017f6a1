# ============================================================================
# Makefile    critail build, main job and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/critail.toml

CELLS := critail_bitcell critail_predec critail_rowdrv critail_sense \
         critail_wdrv critail_holdbias critail_ctrl
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists schematics macro test signoff trim-codes clean
all: netlists

# ---------------------------------------------------------------- netlists
# xschem exits 0 without a netlist when HOME has no .xschem, so the build
# gives it a home of its own and checks the result.
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/cells) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- schematics
# The bit cell and the sense stage are drawn by hand. The other leaf-cell
# schematics are typed out by cells/gen, and the committed .sch files stay
# the source of the netlist build, so rerun this after changing a generator
# and commit both.
GENERATED := critail_predec critail_rowdrv critail_wdrv critail_holdbias critail_ctrl

schematics:
	for cell in $(GENERATED); do $(PYTHON) cells/gen/$$cell.py || exit 1; done

# ---------------------------------------------------------------- main job
macro: netlists
	signoff sim $(CONFIG) macro --corner tt

# ---------------------------------------------------------------- trim codes
# Outside CI: the trim sweep of every corner, in parallel, takes 10 to 30 min.
trim-codes: netlists
	$(PYTHON) benches/trim_codes.py

# ---------------------------------------------------------------- tests
test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
