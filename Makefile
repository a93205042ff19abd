# ----------------------------------------------------------------------------
# Makefile  Hutbit netlists, tests and sign-off
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := hb_bitcell hb_tail hb_tailctl hb_predec hb_wldrv hb_pre hb_sense \
            hb_wdrv hb_olatch hb_ctrl
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists typed func test signoff clean

all: netlists

netlists: $(NETLISTS) typed

# xschem leaves
# xschem needs a ~/.xschem folder, and parallel runs keep undo in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@test -s $@

# typed array, schematic top and start states
# Always retyped, so that CI compares the script's output with the committed files.
typed: scripts/hb_netlists.tcl spice/hutbit.spice
	tclsh scripts/hb_netlists.tcl

# main job: the typical function bench
func: netlists
	signoff sim signoff/hutbit.toml func_ext --corner tt
	@grep -E '^(wrote|read) word' build/signoff/hutbit.sim.func_ext/spec/func_ext/tt/run.log

test: netlists
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/hutbit.toml

clean:
	rm -rf build
