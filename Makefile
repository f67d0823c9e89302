PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(notdir $(wildcard cells/trecs_*))
PAINT := tcl/trecs/paint.tcl tcl/magic_cell.tcl cells/library.tcl
JOBS ?= $(shell nproc)
LIBERTY := build/lib/trecs__tt_025C_1v80.lib build/lib/trecs__ss_100C_1v60.lib
CHARACTERISER := char/characterise.tcl tcl/trecs/characterise.tcl tcl/trecs/liberty.tcl tcl/trecs/netlist.tcl tcl/trecs/spice.tcl spice/.spiceinit

export PDK_ROOT
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: all cells lef verilog extract char bins ladder sizing signoff test views clean

all: cells lef verilog extract char bins

cells: $(CELLS:%=build/gds/%.gds)

# ports are numbered from the schematic's .subckt line
.SECONDEXPANSION:
build/gds/%.gds: cells/%/layout.tcl cells/$$*/$$*.spice $(PAINT)
	@mkdir -p build/gds build/mag build/lef/cells build/logs
	TRECS_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tcl/magic_cell.tcl </dev/null >build/logs/$*.magic.log 2>&1 \
		|| { tail -20 build/logs/$*.magic.log; exit 1; }

lef: build/lef/trecs.lef

build/lef/trecs.lef: $(CELLS:%=build/gds/%.gds) tcl/write_lef.tcl tcl/trecs/lef.tcl cells/library.tcl
	tclsh tcl/write_lef.tcl build/lef/trecs.lef $(CELLS:%=build/lef/cells/%.lef)

verilog: build/verilog/trecs.v

build/verilog/trecs.v: cells/library.tcl tcl/write_verilog.tcl tcl/trecs/verilog.tcl tcl/trecs/liberty_read.tcl build/lib/trecs__tt_025C_1v80.lib
	tclsh tcl/write_verilog.tcl build/verilog/trecs.v build/lib/trecs__tt_025C_1v80.lib

extract: build/extracted/stamp

build/extracted/stamp: $(CELLS:%=build/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
	signoff extract signoff/trecs.toml $(CELLS)
	touch $@

# one ngspice process per cell, corner and related pin, JOBS at once
char: $(LIBERTY)

$(LIBERTY) &: build/extracted/stamp $(CHARACTERISER) cells/library.tcl
	tclsh char/characterise.tcl -jobs $(JOBS) build/lib

bins: build/bins/bins.csv

build/bins/bins.csv: build/extracted/stamp char/bins.tcl tcl/trecs/bins.tcl tcl/trecs/netlist.tcl tcl/trecs/spice.tcl spice/.spiceinit
	tclsh char/bins.tcl build/bins/bins.csv

ladder: build/extracted/stamp
	tclsh char/ladder.tcl

sizing:
	signoff extract signoff/trecs.toml sky130_fd_sc_hd__maj3_1
	tclsh char/sizing.tcl reports/sizing.md

views: lef verilog char bins
	cp build/lef/trecs.lef lef/trecs.lef
	cp build/verilog/trecs.v verilog/trecs.v
	cp $(LIBERTY) lib/
	cp build/bins/bins.csv reports/bins.csv

signoff: all
	signoff run signoff/trecs.toml

test: all
	tclsh char/ladder.tcl
	tclsh tests/all.tcl
	signoff run signoff/trecs.toml

clean:
	rm -rf build
