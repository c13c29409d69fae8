# kaomul build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kaomul_rx kaomul_vcdl kaomul_pdcp kaomul_bias kaomul_comb kaomul_presc kaomul_clksw kaomul_obuf kaomul_ring
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlist loop sweep acquire nominal sanity test checks unit
all: loop

# typical-corner closed loop on transistors
loop: netlist
	signoff sim signoff/kaomul.toml loop --corner tt

# Loop runs outside CI at tt and ss, results recorded in the README. signoff sim exits 1 for
# the rows such a run leaves unmeasured, so each judges its own row. $(1) variable, $(2) row.
define loop_outside_ci
	@mkdir -p build; status=0; for c in tt ss; do \
	  $(1)=1 signoff sim signoff/kaomul.toml loop --corner $$c | tee build/$@_$$c.log; \
	  grep -q '^row $(2), met' build/$@_$$c.log || { echo "$@: $(2) missed at $$c"; status=1; }; \
	done; exit $$status
endef

# 100 MHz loop at the corners CI leaves out
sweep: netlist
	$(call loop_outside_ci,KAOMUL_LOOP_SWEEP,lock_100mhz)

# 200 MHz loop from preset
acquire: netlist
	$(call loop_outside_ci,KAOMUL_LOOP_ACQUIRE,acquire_from_preset)

# typical parameter set of the loop model, for the logic bench
nominal: netlist
	KAOMUL_PARAMS_OUT=$(CURDIR)/model/nominal_tt.json signoff sim signoff/kaomul.toml model --corner tt

# directed bench of the logic alone, outside CI
sanity:
	@mkdir -p build
	iverilog -g2012 -s tb_sanity -o build/tb_sanity.vvp tb/sanity/tb_sanity.sv rtl/*.sv
	vvp -n build/tb_sanity.vvp

# what CI runs, with the CPU time of all of it printed last
test: netlist
	@python3 tools/cpu_time.py $(MAKE) --no-print-directory checks

checks:
	python3 -m pytest -q tests
	signoff run signoff/kaomul.toml
	@echo "signoff/pending:"
	@cat signoff/pending

unit:
	python3 -m pytest -q tests

netlist: $(NETLISTS)

# xschem exits 1 now and then when HOME has no .xschem, so each run gets its own.
# It finds the local symbols of a leaf only when started in xschem/.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/xschem $(XSCHEM_HOME)/$*/.xschem
	cd xschem && HOME=$(XSCHEM_HOME)/$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
