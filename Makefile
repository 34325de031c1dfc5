# delta-zeros build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(KIT)/klayout klayout -zz
XSCHEM := xschem -q -x -n -s --rcfile $(KIT)/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

PRIMITIVES := guard_ring hbt_pair resistor_array mim_bank mirror
ARRAYS := hp_tails lp_tails tune_tails
CELLS := $(PRIMITIVES) $(ARRAYS) trim_bank
CURRENT_CELLS := hbt_pair $(ARRAYS) trim_bank
NPN_SIZES := 1 2 4
DEVICES := $(foreach nx,$(NPN_SIZES),build/devices/npn13g2_nx$(nx).gds)
LIBRARY := $(wildcard lib/*.tcl)

export DZ_ROOT := $(CURDIR)
export PDK_ROOT PYTHON_EXE

.PHONY: all setup devices layouts netlists benches test unit study sizing compression fault-model signoff check-rings check-wiring check-current branch-currents sweep clean
.DELETE_ON_ERROR:

all: setup devices layouts netlists benches

# Install once per build folder
setup: build/.installed

build/.installed: scripts/install.sh
	bash scripts/install.sh
	@mkdir -p $(@D) && touch $@

devices: $(DEVICES)

layouts: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/netlist/%.spice) build/netlist/equalizer.spice

# Kit PCell devices
build/devices/npn13g2_nx%.gds: devices/npn13g2.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd nx=$* -rd output=$@ -r devices/npn13g2.py

# Layouts from their scripts, each with the plan of its DC conductors. Magic leaves
# EXTBlock off rppd, so a second step adds it.
build/gds/%.gds build/plan/%.plan: cells/%/layout.tcl $(LIBRARY) $(DEVICES) scripts/add_extblock.py
	@mkdir -p build/gds build/plan
	DZ_CELL=$* DZ_GDS=build/gds/$*.magic.gds DZ_PLAN=build/plan/$*.plan $(MAGIC) lib/build_cell.tcl </dev/null
	$(PYTHON_EXE) scripts/add_extblock.py build/gds/$*.magic.gds build/gds/$*.gds

# Reference cells whose sizes live in their own files, read by their layout scripts
build/gds/hbt_pair.gds: cells/hbt_pair/params.tcl
build/gds/trim_bank.gds: cells/trim_bank/params.tcl cells/equalizer/params.tcl

# Mirror arrays at the block's sizes
$(ARRAYS:%=build/gds/%.gds): cells/equalizer/params.tcl

# Netlists from xschem; it needs a ~/.xschem folder to exist
.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# Mirror arrays, sized by params.tcl as the block is. A static pattern rule takes
# them before the rule above, which would leave their tcleval sizes unread.
$(ARRAYS:%=build/netlist/%.spice): build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym cells/equalizer/params.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --preinit 'source $(CURDIR)/cells/equalizer/params.tcl' -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# Equalizer netlist from its four sheets, sized by params.tcl
EQUALIZER_SHEETS := $(foreach sheet,equalizer eq_highpass eq_lowpass eq_bias,cells/equalizer/$(sheet).sch cells/equalizer/$(sheet).sym)

# A second --tcl would replace the one in XSCHEM, so the sizes are sourced with --preinit.
# The kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH to the symbol path, where the top sheet finds equalizer/*.sym.
build/netlist/equalizer.spice: cells/equalizer/equalizer.sch cells/equalizer/params.tcl $(EQUALIZER_SHEETS)
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells $(XSCHEM) --preinit 'source $(CURDIR)/cells/equalizer/params.tcl' -o $(CURDIR)/$(@D) $<
	@for cell in equalizer eq_bias eq_highpass eq_lowpass; do \
	  grep -q "^\.subckt $$cell " $@ || { echo "netlist $@ has no .subckt $$cell"; rm -f $@; exit 1; }; \
	done

# Testbench decks, netlisted with the top level left open
BENCHES := tuning cascade supply eye
XSCHEM_BENCH := xschem -q -x -n -s --rcfile $(KIT)/xschem/xschemrc --tcl 'set top_is_subckt 0; set undo_type memory'

benches: $(BENCHES:%=build/benches/%.spice)

# The benches find equalizer/*.sym under cells and vcsel.sym under benches.
build/benches/%.spice: benches/%.sch cells/equalizer/params.tcl $(EQUALIZER_SHEETS)
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells:$(CURDIR)/benches $(XSCHEM_BENCH) --preinit 'source $(CURDIR)/cells/equalizer/params.tcl' -o $(CURDIR)/$(@D) $<
	@for cell in equalizer eq_bias eq_highpass eq_lowpass; do \
	  grep -q "^\.subckt $$cell " $@ || { echo "deck $@ has no .subckt $$cell"; rm -f $@; exit 1; }; \
	done
	@test "$$(tail -n 1 $@)" = ".end" || { echo "deck $@ does not end with .end"; rm -f $@; exit 1; }

build/benches/cascade.spice build/benches/eye.spice: benches/vcsel.sym

# Ring check on every cell
check-rings: $(CELLS:%=build/gds/%.gds)
	@for cell in $(CELLS); do \
	  $(PYTHON_EXE) checks/guard_ring.py build/gds/$$cell.gds || exit 1; \
	done

# Wiring resistance of the HBT pair from its drawing, in place of extraction (README); it prints figures and judges none
check-wiring: setup
	tclsh checks/hbt_wiring.tcl

# Current density of every DC conductor of the cells drawn at the block's values, against the kit's tech LEF
check-current: setup $(foreach cell,$(CURRENT_CELLS),build/gds/$(cell).gds build/plan/$(cell).plan)
	tclsh checks/current.tcl $(CURRENT_CELLS)

# Largest current of each branch of those cells over the five corners, from the supply bench
branch-currents: setup build/netlist/equalizer.spice build/benches/supply.spice
	tclsh benches/branch_currents.tcl

# Random parameter sets through DRC and LVS, a score for reviews that CI does not run
sweep: setup
	tclsh scripts/sweep.tcl "$(SEED)" "$(COUNT)" $(PRIMITIVES)

unit: setup
	tclsh tests/run.tcl

# Equations 2 to 4 on the example of Fig. 4 and on the plan's pole budget
study: setup
	tclsh model/study.tcl

# Build, then unit tests, then the whole sign-off
test:
	$(MAKE) all
	$(MAKE) unit
	$(MAKE) check-wiring
	$(MAKE) check-current
	signoff run signoff/equalizer.toml

# Device figures, poles and operating points of the sized block at tt, slow and slow_cold
sizing: setup build/netlist/equalizer.spice build/benches/tuning.spice build/benches/supply.spice
	tclsh benches/sizing.tcl

# Gain compression at 1 and 10 GHz, at tt and slow, at the setting of the cascade calibration
compression: setup build/netlist/equalizer.spice build/benches/cascade.spice
	tclsh benches/compression.tcl

# The block's two faults in the model of the equations, from the block measured at tt
fault-model: setup build/netlist/equalizer.spice build/benches/tuning.spice
	tclsh benches/fault_model.tcl

signoff: all
	signoff run signoff/equalizer.toml

clean:
	rm -rf build
