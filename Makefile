# gusset-slice

KIT ?= $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := gs_xor2_x1 gs_dfftspc_r_x1
BUILD ?= build

.PHONY: all cells template test unit signoff clean

all: cells

cells:
	GUSSET_KIT=$(KIT) GUSSET_CELLS="$(CELLS)" GUSSET_OUT=$(BUILD) $(MAGIC) flow/cells.tcl </dev/null

template:
	GUSSET_KIT=$(KIT) $(MAGIC) flow/template.tcl </dev/null

unit:
	tclsh tests/all.tcl
	GUSSET_KIT=$(KIT) $(MAGIC) tests/magic.tcl </dev/null

test: cells unit signoff

signoff:
	signoff run signoff/gusset.toml

clean:
	rm -rf $(BUILD)
