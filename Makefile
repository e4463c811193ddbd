# gusset-slice

KIT ?= $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := gs_dfftspc_r_x1 gs_nlatch_nand2_x1 gs_platch_nor2_x1 gs_mux2_x1 gs_xor2_x1
SYNTH_CASES := gs_case_inv_x2 gs_case_inv_x4 gs_case_buf_x2 gs_case_inv_fold gs_case_nand2 gs_case_nand3 gs_case_nor2 \
	gs_case_nor3 gs_case_aoi21 gs_case_aoi22 gs_case_oai21 gs_case_xnor2 gs_case_mux2_tg gs_case_latch_tg \
	gs_case_dff_tg gs_case_inv_long gs_case_nand2_long gs_case_nand2_mixed
BUILD ?= build
TIMED := tclsh flow/timed.tcl
# Magic echoes every box move
QUIET := --drop "^(Root cell box:|microns:|lambda:|internal:|\\s+width x height|\\s*$$)"

.PHONY: all cells synth-cases cases layout block block-extract extract lib liberty template lef verilog chain pin-access divider divider-tt divider-ss test unit unit-checks signoff clean

all: cells block lib

cells:
	@$(TIMED) $(QUIET) cells env GUSSET_KIT=$(KIT) GUSSET_CELLS="$(CELLS)" GUSSET_OUT=$(BUILD) $(MAGIC) flow/cells.tcl

# the synth topology cases, each with its layout and abstract (build/synth_cases)
synth-cases:
	@$(TIMED) $(QUIET) synth-cases env GUSSET_KIT=$(KIT) GUSSET_CELLS="$(SYNTH_CASES)" GUSSET_SOURCE=tests/cases/synth GUSSET_OUT=build/synth_cases $(MAGIC) flow/cases.tcl

# the layout alone, with no views: make layout CELLS=gs_dfftspc_r_x1
layout:
	@$(TIMED) $(QUIET) layout env GUSSET_KIT=$(KIT) GUSSET_CELLS="$(CELLS)" GUSSET_OUT=$(BUILD) GUSSET_VIEWS="" $(MAGIC) flow/cells.tcl

# the netlists that signoff extract writes (build/extracted), which the characteriser simulates
extract: cells
	@$(TIMED) extract signoff extract signoff/gusset.toml $(CELLS)

# Liberty at tt and ss (build/lib), characterised on the extracted netlists
lib: extract
	@$(TIMED) lib env GUSSET_KIT=$(KIT) GUSSET_CELLS="$(CELLS)" GUSSET_OUT=$(BUILD) tclsh flow/lib.tcl

# prbs7_ser4 tiled from the slice plan, routed by OpenROAD, streamed by KLayout
block: cells
	@$(TIMED) block env GUSSET_KIT=$(KIT) tclsh flow/block.tcl prbs7_ser4 -slices 7 -out $(BUILD)/block

# the routed block's extraction, which checks/coupling reads
block-extract:
	@$(TIMED) block-extract signoff extract signoff/gusset.toml prbs7_ser4

template:
	@$(TIMED) $(QUIET) template env GUSSET_KIT=$(KIT) $(MAGIC) flow/template.tcl

# copy the rebuilt abstracts and models over the committed ones
lef: cells
	cp $(BUILD)/lef/gs_site.lef $(CELLS:%=$(BUILD)/lef/%.lef) lef/

verilog: cells
	cp $(CELLS:%=$(BUILD)/verilog/%.v) cells/

# copy the rebuilt libraries over the committed ones; then make verilog takes
# the models' specify delays from them
liberty: lib
	mkdir -p lib
	cp $(BUILD)/lib/gusset_tt.lib $(BUILD)/lib/gusset_ss.lib lib/

# E-TSPC data-chain rules on the block
chain:
	@$(TIMED) chain env GUSSET_KIT=$(KIT) tclsh flow/chain.tcl blocks/prbs7_ser4.v

# OpenROAD's pin access on each built cell, one run folder a cell
OPENROAD := openroad -exit -no_init -threads 1
pin-access:
	@$(TIMED) pin-access sh -c 'status=0; for cell in $(CELLS); do \
		mkdir -p $(BUILD)/pin_access/$$cell; \
		env GUSSET_KIT=$(KIT) GUSSET_CELL_LEF=$(BUILD)/lef/$$cell.lef GUSSET_SITE_LEF=$(BUILD)/lef/gs_site.lef \
			GUSSET_OUT=$(BUILD)/pin_access/$$cell $(OPENROAD) checks/pin_access.tcl \
			> $(BUILD)/pin_access/$$cell/report.txt 2>&1 || status=1; \
		grep "^pin_access:" $(BUILD)/pin_access/$$cell/report.txt || { echo "pin_access: FAIL $$cell: no verdict"; status=1; }; \
	done; exit $$status'

# the block's divider at transistor level, both corners at once
divider:
	@$(MAKE) --no-print-directory -j2 divider-tt divider-ss

divider-tt divider-ss:
	@$(TIMED) $@ tclsh bench/divider.tcl $(@:divider-%=%)

unit: block lib
	@$(MAKE) --no-print-directory unit-checks

unit-checks:
	@$(MAKE) --no-print-directory block-extract
	@$(MAKE) --no-print-directory chain
	@$(MAKE) --no-print-directory pin-access
	@$(MAKE) --no-print-directory divider
	@$(TIMED) unit-tcl tclsh tests/all.tcl
	@$(TIMED) $(QUIET) unit-magic env GUSSET_KIT=$(KIT) $(MAGIC) tests/magic.tcl
	@$(TIMED) template-check $(PYTHON_EXE) checks/template_check.py --template template/slice.tcl --cells cells $(CELLS:%=$(BUILD)/gds/%.gds)

signoff:
	@$(TIMED) signoff signoff run signoff/gusset.toml

# the synth cases, judged on drc and lvs alone
cases: synth-cases
	@$(TIMED) signoff-cases signoff run signoff/synth_cases.toml --only drc,lvs

# the central cells, their block and Liberty first, then the checks beside the synth cases
test: block lib
	@$(MAKE) --no-print-directory -j2 unit-checks cases
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
