# kaomul build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kaomul_rx kaomul_vcdl kaomul_pdcp kaomul_bias kaomul_comb kaomul_presc kaomul_clksw kaomul_obuf kaomul_ring kaomul_duty
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlist layout png loop sweep cases sanity flow flow-gl jitter-check jitter-png datasheet-png datasheet-table test checks unit crossings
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

# Each block's shortest bench once at the crossings of the specification's ranges that CI's
# corners leave out, four runs at a time on one core each, every row into
# build/crossings/rows.log. signoff sim exits 1 for rows a bench does not measure, so the rows
# are judged, and a run that prints none has failed.
CROSSINGS := ss_cold ff_hot ss_lowrc ff_highrc
CROSSING_BENCHES := rx rx_stop line pdcp combiner comb2t switch ring duty
CROSSING_JOBS ?= 4

crossings: netlist layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do for c in $(CROSSINGS); do echo $$b $$c; done; done | \
	  xargs -P $(CROSSING_JOBS) -n 2 sh -c 'r=build/crossings/$$0_$$1; \
	    /usr/bin/time -f "cpu_s %U %S wall_s %e" -o $$r.time \
	    signoff sim -j 1 bench/crossings.toml $$0 --corner $$1 --out $$r > $$r.log 2>&1; \
	    echo "exit $$?" >> $$r.time'
	@status=0; for b in $(CROSSING_BENCHES); do for c in $(CROSSINGS); do r=build/crossings/$${b}_$$c; \
	  echo "== $$b at $$c, $$(grep -h '^cpu_s\|^exit' $$r.time | tr '\n' ' ')" >> build/crossings/rows.log; \
	  grep '^row ' $$r.log >> build/crossings/rows.log; \
	  grep -q '^row ' $$r.log || { echo "crossings: $$b at $$c gave no rows, see $$r.log"; status=1; }; \
	  grep -q '^exit [01]$$' $$r.time || { echo "crossings: signoff failed on $$b at $$c, see $$r.log"; status=1; }; \
	  grep '^row ' $$r.log | grep -v ', met' && { echo "crossings: $$b missed at $$c"; status=1; }; \
	done; done; cat build/crossings/rows.log; exit $$status

# directed bench of the logic alone, outside CI
sanity:
	@mkdir -p build
	iverilog -g2012 -s tb_sanity -o build/tb_sanity.vvp tb/sanity/tb_sanity.sv rtl/*.sv
	vvp -n build/tb_sanity.vvp

# the logic through the stock ORFS flow, on one thread, into build/flow
flow:
	flow/run.sh

# the reset test on the flow's routed netlist with the kit's cell models, no timing, outside CI
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_NETLIST := build/flow/results/sky130hd/kaomul_logic/base/6_final.v

flow-gl:
	@test -s $(FLOW_NETLIST) || { echo "flow-gl: no $(FLOW_NETLIST), run make flow first"; exit 1; }
	python3 tb/reset_test.py --workdir $(CURDIR)/build/flow/gl tb/reset/gl_defines.v \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(FLOW_NETLIST) > build/flow/gl.log; \
	  status=$$?; cat build/flow/gl.log; test $$status -eq 0 || exit 1; \
	  grep -q '^unknown_bits = 0$$' build/flow/gl.log || { echo "flow-gl: unknown outputs"; exit 1; }

# jitter bench's direct check at tt, outside CI: the doubled kicks and a seeded noise run
# of the line against what its sensitivities predict, results in build/jitter_check.log
jitter-check: netlist layout
	@mkdir -p build
	signoff sim signoff/kaomul.toml jitter --corner tt --out build/jitter_check | tee build/jitter_check.log
	python3 bench/jitter_check.py build/jitter_check/spec/jitter/tt | tee -a build/jitter_check.log

# doc/jitter_sources.png from the jitter bench at every corner, drawn at the worst
jitter-png: netlist layout
	@mkdir -p build
	for c in tt ss ff; do signoff sim signoff/kaomul.toml jitter --corner $$c --out build/jitter_$$c; done
	python3 tools/jitter_png.py doc/jitter_sources.png build/jitter_tt/spec/jitter/tt \
	  build/jitter_ss/spec/jitter/ss build/jitter_ff/spec/jitter/ff

# Datasheet plots and table, outside CI. The tuning runs of bench/datasheet.toml at every
# corner, then the lock transient and the electrical table from the build tree of a make test
# (DATASHEET_TREE), named as run DATASHEET_RUN in the plots and the table, and the tuning
# runs as run DATASHEET_TUNING_RUN.
DATASHEET_TREE ?= build/signoff
DATASHEET_RUN ?= local
DATASHEET_TUNING_RUN ?= local
datasheet-png: netlist layout
	signoff sim bench/datasheet.toml tuning --corner tt,ss,ff -j 3 --out build/datasheet
	python3 tools/tuning_png.py doc/tuning_curves.png build/datasheet --run "run $(DATASHEET_TUNING_RUN)"
	python3 tools/lock_png.py doc/lock_transient.png $(DATASHEET_TREE) --run "run $(DATASHEET_RUN)"

datasheet-table:
	python3 tools/datasheet_table.py doc/datasheet_results.rst "$(DATASHEET_RUN)" \
	  signoff/kaomul_vcdl.toml=$(DATASHEET_TREE)/kaomul_vcdl signoff/kaomul.toml=$(DATASHEET_TREE)/kaomul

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
