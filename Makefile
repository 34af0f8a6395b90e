CORNER ?= tt
SEED ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim trim trim-check test test-tcl signoff model layout lvs pex datasheet clean

all: netlist

netlist: build/nosval_trim_reg.spice

build/nosval_trim_reg.v: rtl/nosval_trim_reg.sv rtl/synth_trim_reg.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c rtl/synth_trim_reg.tcl

build/nosval_trim_reg.spice: build/nosval_trim_reg.v rtl/gate_spice.tcl
	tclsh rtl/gate_spice.tcl build/nosval_trim_reg.v $@

sim: netlist
	signoff sim signoff/nosval.toml main --corner tt

trim: netlist
	tclsh trim/run_trim.tcl -corner $(CORNER) $(if $(SEED),-seed $(SEED))

trim-check: netlist
	tclsh trim/trim_check.tcl -corner $(CORNER) $(if $(SEED),-seed $(SEED))

test-tcl:
	tclsh tests/all.tcl

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: netlist test-tcl signoff

model layout lvs pex datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
