# ----------------------------------------------------------------------------
# Makefile  Hutbit netlists, tests and sign-off
# ----------------------------------------------------------------------------
SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := hb_bitcell hb_tail hb_tailctl hb_predec hb_wldrv hb_pre hb_sense \
            hb_wdrv hb_olatch hb_ctrl hb_header hb_pgood
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists typed func test signoff clean layout layout-png crossings plots cosim \
        retention-voltage

all: netlists layout

netlists: $(NETLISTS) typed

# xschem leaves
# xschem needs a ~/.xschem folder, and parallel runs keep undo in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@test -s $@

# typed array, schematic top, start states and the self-test's gates
# Always retyped, so that CI compares the scripts' output with the committed files.
typed: scripts/hb_netlists.tcl scripts/hb_bist_gates.tcl spice/hutbit.spice spice/hutbit_body.spice
	tclsh scripts/hb_netlists.tcl
	yosys -q -c scripts/hb_bist_gates.tcl

# drawn array and periphery
DRAWN    := hb_array hb_col hb_row hb_ctl hb_core

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<
	@test -s $@

# array and bit-cell pictures, outside CI
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# main job: the typical function bench
func: netlists layout
	signoff sim signoff/hutbit.toml func_ext --corner tt
	@grep -E '^(wrote|read) word' build/signoff/hutbit.sim.func_ext/spec/func_ext/tt/run.log

test: netlists
	tclsh tests/all.tcl

CONFIGS  := hb_array hb_col hb_row hb_ctl hb_core hutbit

# the standby runs peak at 4.2 GB each, so five at a time
signoff: netlists layout
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done
	signoff run -j 5 signoff/hutbit_standby.toml

# datasheet plots from a whole sign-off run, outside CI (needs gnuplot)
RUN ?= build/signoff/hutbit
plots:
	tclsh scripts/datasheet_plots.tcl $(RUN) doc/plots

# supply, temperature and passive crossings, outside CI
crossings: netlists layout
	tclsh scripts/crossings.tcl

# the self-test on transistors through d_cosim, outside CI
cosim: netlists
	tclsh scripts/cosim.tcl

# data-retention voltage and retention floor at every corner, outside CI (the
# plot needs gnuplot)
retention-voltage: netlists
	tclsh scripts/retention_voltage.tcl -plot doc/plots

clean:
	rm -rf build

# the control block meets the slices' lines at the heights that they record
build/layout/hb_ctl.gds: build/layout/hb_col.gds build/layout/hb_row.gds
build/layout/hb_core.gds: build/layout/hb_array.gds build/layout/hb_col.gds build/layout/hb_row.gds \
    build/layout/hb_ctl.gds
