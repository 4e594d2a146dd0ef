# kintrak: make targets of the specification (The request, "make targets").
#   make netlists               xschem netlists of the leaf cells, under build/netlists
#   make cosim                  the logic for ngspice's d_cosim (Verilator through vlnggen), build/cosim
#   make loop [CORNER=ss]       the whole transistor loop at 800 MHz, outside CI (benches/loopwhole.toml)
#   make model [CORNER=ss]      the model bench: the blocks measured, the model's figures, build/model/loop_CORNER.toml
#   make bench BLOCK=ring [MISMATCH=1] [CORNER=tt]   one block bench
#   make crossings BLOCK=ring CROSSING=ss_cold       one block bench at a crossing of the ranges, outside CI
#   make test                   pytest on the measurements and bench plumbing (tests/)
#   make lint                   Verilator lint of the logic (rtl/)
#   make synth                  Yosys synthesis of the logic, its cell count in build/synth/cells.txt
#   make gds                    the drawn block vcocore (layout/vcocore.tcl) and its extraction, under build/layout
#   make layout                 draw and extract vcocore, check it, rerun the loop bench at tt on it, print its speed
#   make check                  the README's test command: tests, lint, synthesis, netlists, the drawn block,
#                               signoff run on each configuration, the pending list
SHELL := /bin/bash
CORNER ?= tt
BLOCK ?= ring
MISMATCH ?= 0
CONFIG := signoff/kintrak.toml
CELLS := pfd cp lf bias dcell d2s tspc divn th ring_d2s_dummy slave_idle slave_band slave_keeper slave_rk dqs_buf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CROSSING ?= ss_cold
SAMPLES := $(if $(filter 1,$(MISMATCH)),--samples 30,)
RTL := $(addprefix rtl/,kintrak_ctrl.sv seq.sv band_search.sv lock_detect.sv regs.sv fb_count.sv)
COSIM := build/cosim/kintrak_cosim.so
COSIM_SOURCES ?= $(RTL)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/layout/vcocore.gds
PEX := build/layout/vcocore.pex.spice

.PHONY: netlists cosim gds loop bench crossings test lint synth check model layout datasheet clean
.DELETE_ON_ERROR:

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, so make it first.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists -N $*.spice -l build/netlists/$*.xschem.log $< || { cat build/netlists/$*.xschem.log >&2; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@" >&2; exit 1; }

# Magic exits 0 after a script error, so each step's last line is the test. The LVS schematic is
# spice/vcocore.spice without its estimated wire loads (each block of them runs from its label line
# to its subcircuit's .ends).
gds: $(PEX) build/netlists/vcocore.spice $(NETLISTS)

build/netlists/vcocore.spice: spice/vcocore.spice
	@mkdir -p build/netlists
	awk '/^\* estimated wire loads \(until drawn\)/ { skip = 1 } /^\.ends/ { skip = 0 } !skip' $< > $@
	@! grep -q '^C' $@ || { echo "make gds: a capacitor is left in $@" >&2; rm -f $@; exit 1; }

$(GDS): layout/vcocore.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/vcocore.tcl < /dev/null > draw.log 2>&1 || true
	@grep -q '^vcocore: wrote vcocore.gds' build/layout/draw.log || { tail -20 build/layout/draw.log >&2; echo "make gds: layout/vcocore.tcl wrote no GDS (build/layout/draw.log)" >&2; rm -f $@; exit 1; }
	@grep '^vcocore: drawn' build/layout/draw.log

$(PEX): $(GDS) layout/extract.tcl
	cd build/layout && $(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1 || true
	@grep -q '^vcocore: extracted' build/layout/extract.log || { tail -20 build/layout/extract.log >&2; echo "make gds: no extraction of vcocore (build/layout/extract.log)" >&2; rm -f $@; exit 1; }

# vlnggen names its library after a .v source, so with .sv sources it writes build/cosim/.so, and it
# exits 0 when Verilator fails: the library's presence is the test.
cosim: $(COSIM)

$(COSIM): rtl/kintrak_cosim.sv $(COSIM_SOURCES)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module kintrak_cosim $(abspath $^) > vlnggen.log 2>&1 || true
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log >&2; echo "make cosim: vlnggen built no library from $^" >&2; exit 1; }
	mv build/cosim/.so $@

loop: netlists cosim
	signoff sim benches/loopwhole.toml loop --corner $(CORNER) --out build/signoff/loopwhole-$(CORNER)

bench: netlists $(if $(filter loop,$(BLOCK)),cosim)
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) $(SAMPLES) --out build/signoff/bench-$(BLOCK)-$(CORNER)

crossings: netlists
	signoff sim benches/crossings.toml $(BLOCK) --corner $(CROSSING) --samples 0 --out build/signoff/crossing-$(BLOCK)-$(CROSSING)

# pytest exits 5 when it collects no test, so an empty test set fails here too.
test:
	python3 -m pytest -q -p no:cacheprovider tests

lint:
	verilator --lint-only -Wall --top-module kintrak_ctrl $(RTL)

# Yosys exits 0 on a design it could not flatten into cells, so the count must be found in the log.
synth: build/synth/cells.txt

build/synth/cells.txt: $(RTL)
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p 'read_slang $(RTL) --top kintrak_ctrl; synth -top kintrak_ctrl; stat' >/dev/null
	@awk '/Number of cells/ { cells = $$NF } / cells$$/ && $$1 ~ /^[0-9]+$$/ { cells = $$1 } END { if (cells == "") exit 1; print cells }' build/synth/yosys.log > $@ \
	  || { echo "synth: no cell count in build/synth/yosys.log" >&2; rm -f $@; exit 1; }
	@echo "synth: kintrak_ctrl has $$(cat $@) cells and $$(grep -c '^Warning:' build/synth/yosys.log) warnings (build/synth/yosys.log)"

# signoff/extracted.toml runs beside signoff/kintrak.toml, whose benches share this machine's ngspice
# slots with it, and its report follows kintrak's.
check: test lint synth
	$(MAKE) --no-print-directory netlists cosim gds
	status=0; signoff run signoff/vcocore.toml || status=$$?; \
	signoff run signoff/extracted.toml > build/signoff-extracted.log 2>&1 & extracted=$$!; \
	signoff run $(CONFIG) || status=$$?; wait $$extracted || status=$$?; cat build/signoff-extracted.log; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; exit $$status

# The bench writes its parameter file and the phase noise by source into its run folder; copies go
# under build/model, and a missed row still fails the target after the copy.
model: netlists
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER); status=$$?; \
	run=build/signoff/model-$(CORNER)/spec/model/$(CORNER); mkdir -p build/model; \
	cp $$run/loop_params.toml build/model/loop_$(CORNER).toml && cp $$run/phase_noise.csv build/model/phase_noise_$(CORNER).csv \
	  || { echo "make model: the bench wrote no parameter file or spectrum in $$run" >&2; exit 1; }; \
	echo "make model: parameters in build/model/loop_$(CORNER).toml, phase noise by source in build/model/phase_noise_$(CORNER).csv"; \
	exit $$status

# The match, the loop bench at tt on the extracted block, and the ring's speed extracted, with the
# schematic's estimated wire loads and bare.
layout: netlists cosim gds
	signoff extract signoff/vcocore.toml vcocore
	signoff sim benches/layout.toml speed --corner tt --out build/signoff/layout-speed
	signoff sim benches/layout.toml loop --corner tt --out build/signoff/layout-loop-tt

datasheet:
	@echo "make datasheet: the datasheet generator is not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
