PDK_ROOT ?= /opt/pdk
# the machine's default kit is another one, so PDK is set here whatever the environment says
override PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

CELLS := quench comparator trim_dac level_up level_down
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUN_CONFIGS := $(filter-out $(LOCKED),$(CONFIGS))

# a failed netlist must not stay behind as up to date
.DELETE_ON_ERROR:

.PHONY: all netlists logic run test pytest signoff plots clean

all: netlists logic

netlists: $(CELL_NETLISTS)

# xschem needs a writable home with .xschem in it, and drops netlists when many start at once.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -n 'IS MISSING' $@

logic: build/logic/trim_sar.spice

# abc stalls where TMPDIR is long
build/logic/trim_sar.v: rtl/trim_sar.sv logic/synth.tcl
	@mkdir -p build/logic
	STDCELL_LIB=$(STDCELL_LIB) LOGIC_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c logic/synth.tcl

build/logic/trim_sar.spice: build/logic/trim_sar.v logic/verilog_to_spice.py
	$(PYTHON) logic/verilog_to_spice.py $< $(STDCELL_SPICE) $@

run: all
	signoff sim signoff/isalt.toml function --corner tt
	@grep -h '^bits\|^code\|^wrong' build/signoff/isalt.sim.function/spec/function/tt/command.log

# doc/function_tt.png, from the waveforms of the last function run at tt
plots:
	$(PYTHON) doc/plot_function.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(RUN_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build
