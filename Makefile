PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(notdir $(wildcard cells/trecs_*))
PAINT := tcl/trecs/paint.tcl tcl/magic_cell.tcl cells/library.tcl

export PDK_ROOT
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: all cells lef verilog extract sizing signoff test views clean

all: cells lef verilog extract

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

build/verilog/trecs.v: cells/library.tcl tcl/write_verilog.tcl tcl/trecs/verilog.tcl
	tclsh tcl/write_verilog.tcl build/verilog/trecs.v

extract: cells
	signoff extract signoff/trecs.toml $(CELLS)

sizing:
	signoff extract signoff/trecs.toml sky130_fd_sc_hd__maj3_1
	tclsh char/sizing.tcl reports/sizing.md

views: lef verilog
	cp build/lef/trecs.lef lef/trecs.lef
	cp build/verilog/trecs.v verilog/trecs.v

signoff: all
	signoff run signoff/trecs.toml

test: all
	tclsh tests/all.tcl
	signoff run signoff/trecs.toml

clean:
	rm -rf build
