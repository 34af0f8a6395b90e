CORNER ?= tt
SEED ?=
# every configuration in signoff/; the limits and the shared parts are included, not run
CONFIGS := $(filter-out %.limits.toml %.parts.toml,$(wildcard signoff/*.toml))
BLOCKS := nosval_vga nosval_divider nosval_s2d nosval_d2s
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist sim trim trim-check rtl flow test test-tcl signoff model release-check layout lvs pex crossings datasheet clean

all: netlist

netlist: build/nosval_trim_reg.spice

build/nosval_trim_reg.v: rtl/nosval_trim_reg.sv rtl/synth_trim_reg.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c rtl/synth_trim_reg.tcl

build/nosval_trim_reg.spice: build/nosval_trim_reg.v rtl/gate_spice.tcl
	tclsh rtl/gate_spice.tcl build/nosval_trim_reg.v $@

sim: netlist layout
	signoff sim signoff/nosval.toml main --corner tt

trim: netlist
	tclsh trim/run_trim.tcl -corner $(CORNER) $(if $(SEED),-seed $(SEED))

trim-check: netlist
	tclsh trim/trim_check.tcl -corner $(CORNER) $(if $(SEED),-seed $(SEED))

rtl:
	tclsh rtl/bench_rtl.tcl

flow:
	tclsh flow/flow.tcl

test-tcl:
	tclsh tests/all.tcl

# both configurations at once, so that the drawn core's checks share the cores with the
# transistor benches instead of running after them; each log is printed whole when both have ended
signoff: netlist layout
	@mkdir -p build; status=0; pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/signoff-$$name.log; \
	done; exit $$status

test: netlist layout test-tcl signoff

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/nosval_s2d.gds build/layout/nosval_d2s.gds: layout/nosval_opamp_p.tcl

build/layout/%.gds: layout/%.tcl layout/nosval_core.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/nosval_core.tcl $* </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@grep '^area_um2' build/layout/$*.log

lvs: layout
	signoff run signoff/nosval_core.toml --only drc,lvs

pex: layout netlist
	signoff sim signoff/nosval.toml regulate --corner tt

CROSSINGS := slow_cold fast_low_vdd ss_low_rc ss_low_rc_cold ff_high_rc ff_high_rc_hot ff_high_rc_hot_high_vdd \
	fast_cold_low_vdd fast_cold_high_vdd

crossings: layout netlist
	$(MAKE) -j4 $(CROSSINGS:%=build/crossings/%.log)

build/crossings/%.log: scripts/crossings.tcl FORCE
	tclsh scripts/crossings.tcl $*

FORCE:

release-check: layout netlist
	tclsh scripts/release_check.tcl

model: netlist
	tclsh model/run_model.tcl -corner $(CORNER) $(if $(SEED),-seed $(SEED))

# RUN names the sign-off run whose build/signoff/ results are read, e.g. RUN="CI run of 1a471e4"
datasheet:
	@if [ -z "$(RUN)" ]; then echo 'make datasheet: give the run that made build/signoff, e.g. make datasheet RUN="CI run of 1a471e4"' >&2; exit 1; fi
	@command -v gnuplot >/dev/null || { echo "make datasheet: gnuplot is missing (Debian package gnuplot-nox)" >&2; exit 1; }
	tclsh -encoding utf-8 scripts/datasheet.tcl -run "$(RUN)"

clean:
	rm -rf build
