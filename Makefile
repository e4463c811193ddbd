# gusset-slice

KIT ?= $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := gs_dfftspc_r_x1 gs_nlatch_nand2_x1 gs_platch_nor2_x1 gs_mux2_x1 gs_xor2_x1
BUILD ?= build
TIMED := tclsh flow/timed.tcl
# Magic echoes every box move
QUIET := --drop "^(Root cell box:|microns:|lambda:|internal:|\\s+width x height|\\s*$$)"

.PHONY: all cells template lef test unit signoff clean

all: cells

cells:
	@$(TIMED) $(QUIET) cells env GUSSET_KIT=$(KIT) GUSSET_CELLS="$(CELLS)" GUSSET_OUT=$(BUILD) $(MAGIC) flow/cells.tcl

template:
	@$(TIMED) $(QUIET) template env GUSSET_KIT=$(KIT) $(MAGIC) flow/template.tcl

# copy the rebuilt abstracts over the committed ones
lef: cells
	cp $(BUILD)/lef/gs_site.lef $(CELLS:%=$(BUILD)/lef/%.lef) lef/

unit: cells
	@$(TIMED) unit-tcl tclsh tests/all.tcl
	@$(TIMED) $(QUIET) unit-magic env GUSSET_KIT=$(KIT) $(MAGIC) tests/magic.tcl
	@$(TIMED) template-check $(PYTHON_EXE) checks/template_check.py --template template/slice.tcl --cells cells $(CELLS:%=$(BUILD)/gds/%.gds)

signoff:
	@$(TIMED) signoff signoff run signoff/gusset.toml

test: unit
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
