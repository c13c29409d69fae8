# kaomul build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kaomul_rx kaomul_vcdl kaomul_pdcp kaomul_bias kaomul_comb kaomul_presc kaomul_clksw kaomul_obuf kaomul_ring
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlist layout png loop sweep cases sanity test checks unit
all: loop

# typical-corner closed loop on transistors
loop: netlist
	signoff sim signoff/kaomul.toml loop --corner tt

# 100 MHz loop at the corners CI leaves out, results recorded in the README. signoff sim exits
# 1 for rows the bench does not measure, so each corner judges its own row.
sweep: netlist
	@mkdir -p build; status=0; for c in tt ss; do \
	  signoff sim signoff/kaomul.toml loop100 --corner $$c --out build/sweep_$$c | tee build/sweep_$$c.log; \
	  grep -q '^row lock_100mhz, met' build/sweep_$$c.log || { echo "sweep: lock_100mhz missed at $$c"; status=1; }; \
	done; exit $$status

# loop cases started in lock at the corners CI leaves out, results recorded in the design review
cases: netlist
	@mkdir -p build; status=0; for c in ss ff; do for b in cases_edge cases_reset; do \
	  signoff sim signoff/kaomul.toml $$b --corner $$c --out build/$${b}_$$c | tee build/$${b}_$$c.log; \
	  grep '^row ' build/$${b}_$$c.log | grep -v ', met' && { echo "cases: $$b missed at $$c"; status=1; }; \
	done; done; exit $$status

# directed bench of the logic alone, outside CI
sanity:
	@mkdir -p build
	iverilog -g2012 -s tb_sanity -o build/tb_sanity.vvp tb/sanity/tb_sanity.sv rtl/*.sv
	vvp -n build/tb_sanity.vvp

# what CI runs, with the CPU time of all of it printed last
test: netlist layout
	@python3 tools/cpu_time.py $(MAKE) --no-print-directory checks

# Four benches at a time. With eight, each whole-deck run took about twice the CPU time it
# takes beside few others (the 100 MHz loop at tt 809 against 366 s), and the 200 MHz loop at
# ff passed its 20 CPU-minute limit.
SIGNOFF_JOBS ?= 4

checks:
	python3 -m pytest -q tests
	signoff run -j $(SIGNOFF_JOBS) signoff/kaomul_vcdl.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/kaomul.toml
	@echo "signoff/pending:"
	@cat signoff/pending

unit:
	python3 -m pytest -q tests

netlist: $(NETLISTS)

# the line drawn by its Magic script, written under build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/kaomul_vcdl.gds

build/layout/kaomul_vcdl.gds: layout/kaomul_vcdl.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kaomul_vcdl.tcl </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# the committed picture of the line, drawn by KLayout from the build
png: layout
	klayout -zz -r tools/layout_png.py -rd gds=build/layout/kaomul_vcdl.gds -rd png=doc/kaomul_vcdl_layout.png

# xschem exits 1 now and then when HOME has no .xschem, so each run gets its own.
# It finds the local symbols of a leaf only when started in xschem/.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/xschem $(XSCHEM_HOME)/$*/.xschem
	cd xschem && HOME=$(XSCHEM_HOME)/$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
