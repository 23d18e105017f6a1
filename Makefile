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

.PHONY: all netlists schematics macro test signoff trim-codes window curves crossings plots clean
all: netlists

# ---------------------------------------------------------------- netlists
# xschem exits 0 without a netlist when HOME has no .xschem, so the build
# gives it a home of its own and checks the result.
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' \
	  -o $(abspath build/cells) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells/critail_holdbias.spice: cells/critail_holdbias_string.sch cells/critail_holdbias_string.sym

# ---------------------------------------------------------------- schematics
# The leaf cells are drawn and edited directly, except the hold-bias string
# and tap tree, which are typed out by a script. Rerun this after changing
# the script and commit both.
schematics:
	$(PYTHON) cells/critail_holdbias_string.py

# ---------------------------------------------------------------- layout
# Magic runs each script from the project root and writes build/layout. It
# carries on after an unknown layer, so its log is checked as well as the
# file. The column's LVS schematic is its netlist with the two leaf cells in
# front.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(addprefix build/layout/,critail_bitcell.mag critail_sense.mag critail_column.mag)

.PHONY: layout
layout: $(LAYOUTS) build/layout/critail_column.spice

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@if grep -E '^(Unrecognized|Error)' build/layout/$*.log || ! grep -qs '^<< end >>' $@; then \
	  echo "magic failed on $<, see build/layout/$*.log"; rm -f $@; exit 1; fi

build/layout/critail_column.mag: build/layout/critail_bitcell.mag build/layout/critail_sense.mag

build/layout/critail_column.spice: netlist/critail_column.sp build/cells/critail_bitcell.spice \
                                   build/cells/critail_sense.spice
	@mkdir -p build/layout
	{ echo "* critail_column for LVS"; \
	  cat build/cells/critail_bitcell.spice build/cells/critail_sense.spice netlist/critail_column.sp; } > $@
	@if grep -qi '^c' $@; then echo "capacitors left in $@"; rm -f $@; exit 1; fi

# The datasheet picture is committed: remake it after a change of the layout.
PYTHON_EXE ?= python3
doc/critail_column.png: layout/plot_column.py build/layout/critail_column.mag
	$(PYTHON_EXE) layout/plot_column.py build/layout/critail_column.gds $@

# ---------------------------------------------------------------- main job
macro: netlists
	signoff sim $(CONFIG) macro --corner tt

# ---------------------------------------------------------------- trim codes
# The hold model fitted at every corner and the trim controller run against
# each in Icarus; rerun after a change of the hold circuits and commit
# benches/trim_codes.csv and benches/window_codes.csv. The model bench checks
# the first at every corner against a row of the array. The window codes fit
# every corner's process at six temperatures, two fits at a time, about
# three minutes in all.
trim-codes: netlists layout
	$(PYTHON) benches/trim_codes.py
	$(PYTHON) benches/window_codes.py

# ---------------------------------------------------------------- hold curves
# Outside CI: VG, supply current and SNM against a continuous HS at every
# corner, from which the hold-bias taps are placed (doc/curves).
curves: netlists
	$(PYTHON) benches/curves.py

# ---------------------------------------------------------------- crossings
# Outside CI: the block benches once at the crossings between the locked
# corners (doc/crossings.rst). `$(PYTHON) benches/crossings.py --codes` runs
# the macro at other corners' codes.
crossings: netlists layout
	$(PYTHON) benches/crossings.py

# ---------------------------------------------------------------- trim window
# Outside CI: the retention edge of every corner's process at other
# temperatures and supplies, from the hold model (doc/window.csv), 2 to 5 min.
window: netlists layout
	$(PYTHON) benches/window.py

# ---------------------------------------------------------------- plots
# The datasheet's curves from the last `signoff run` of signoff/critail.toml;
# they need matplotlib.
plots:
	$(PYTHON) doc/make_plots.py build/signoff/critail doc

# ---------------------------------------------------------------- tests
test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
