# pecan-notch

CONFIG := signoff/pecan_notch.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SIM := signoff sim $(CONFIG)
CORES ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: all netlists int1-schematic convert crossed leakage test check signoff pending sweeps ron decision seconds clean

all: netlists int1-schematic cosim model

# xschem leaf cells to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym) scripts/netlist_cell.sh
	@mkdir -p $(@D)
	scripts/netlist_cell.sh $* $@

# leaf schematics against their netlists at REV, recorded under runs/, and the OTA's picture in doc/
.PHONY: schematic-match schematic-png
REV ?= 06de9b6

schematic-match:
	@mkdir -p runs
	@status=0; rm -f runs/schematic_match.txt; \
	echo "# xschem leaf cells, work tree against $(REV), compared by netgen" | tee runs/schematic_match.txt; \
	for cell in $(CELLS); do \
	  line=$$(scripts/schematic_match.sh $$cell $(REV)) || status=1; \
	  echo "$$line" | tee -a runs/schematic_match.txt; \
	done; \
	exit $$status

schematic-png:
	scripts/schematic_png.sh ota doc/ota_schematic.png

# first integrator with its children, the schematic that its layout is compared with
int1-schematic: build/spice/int1.spice

build/spice/int1.spice: spice/int1.spice build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/tgate.spice scripts/join_netlist.py
	@mkdir -p $(@D)
	python3 scripts/join_netlist.py $@ spice/int1.spice build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/tgate.spice

# main job: the modulator converting +0.3 FS at typical, both speeds
convert: netlists int1-schematic layout cosim model
	signoff sim corners/typical.toml dc --corner tt -j $(CORES)

# project tests: measurement code
test: model
	python3 -m pytest -v tests

# whole sign-off of every configuration
signoff: netlists int1-schematic layout cosim model
	scripts/signoff_all.sh $(CORES)

pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending || true

check: test pending signoff

# results table in doc/, from signoff's reports of a whole run kept in RESULTS_BUILD
RESULTS_RUN ?= the last whole sign-off run in this work tree
RESULTS_BUILD ?= build
.PHONY: results
results:
	python3 scripts/results_table.py --run "$(RESULTS_RUN)" --build $(RESULTS_BUILD)

# crossed corners, outside CI
crossed: netlists
	@mkdir -p build/signoff
	scripts/record_config.sh corners/crossed.toml runs/crossed.txt $(CORES)

# power-down leakage at every crossing of supply, temperature and process, outside CI
leakage: netlists int1-schematic layout cosim
	@mkdir -p build/signoff
	scripts/record_config.sh corners/leakage.toml runs/leakage.txt $(CORES)

# characterisation sweeps at the slow corner, recorded under runs/
sweeps: ron decision

ron: netlists
	scripts/record_run.sh ron slow runs/ron_slow.txt

decision: netlists
	scripts/record_run.sh decision slow runs/decision_slow.txt

# seconds per clock of the whole netlist, 20 clocks in fast mode
seconds: netlists int1-schematic layout
	@mkdir -p runs
	scripts/seconds_per_clock.sh | tee runs/seconds_per_clock.txt

# logic: lint, benches, flow, and the Icarus image that d_cosim loads into the whole-modulator decks
# released is both the reset of most flops and the load condition of the speed latch, hence the waiver.
.PHONY: logic-lint logic-bench reset-bench flow cosim

LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

logic-lint:
	verilator --lint-only -Wall -Wno-SYNCASYNCNET --top-module pecan_notch_logic $(LOGIC_RTL)

logic-bench:
	scripts/logic_bench.sh build/logic_bench

reset-bench:
	scripts/reset_bench.sh build/reset_bench

flow:
	scripts/flow.sh build/flow

cosim: build/logic/cosim.vvp

build/logic/cosim.vvp: $(LOGIC_RTL) benches/logic/cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s pecan_notch_cosim -o $@ $^

# real-number model, compiled by Verilator
.PHONY: model sndr-attempts sndr-attempt-notch sndr-attempt-frequency sndr-attempt-coefficients
model: build/model/pecan_notch_model

build/model/pecan_notch_model: model/pecan_notch_model.sv model/model_tb.sv scripts/model.py
	python3 scripts/model.py build --out $(@D)

# three attempts at the 60 dB SNDR rows, recorded under runs/, with the slow corner's parameters in fast
# mode as the model bench derived them (ATTEMPT_PARAMS empty: the ideal loop)
ATTEMPT_PARAMS ?= runs/model_params_slow_fast.txt
ATTEMPT_SOURCE = $(if $(ATTEMPT_PARAMS),--params $(ATTEMPT_PARAMS),--ideal --speed fast)

sndr-attempts: sndr-attempt-notch sndr-attempt-frequency sndr-attempt-coefficients

sndr-attempt-notch sndr-attempt-frequency sndr-attempt-coefficients: model
	@mkdir -p runs
	python3 scripts/sndr_attempts.py $(@:sndr-attempt-%=%) $(ATTEMPT_SOURCE) --out runs/$(subst -,_,$@).txt

# model parameters of both speeds at tt, from the block simulations of the model bench
# The bench exits 1 while the 60 dB SNDR rows stay out of reach, so its status is ignored and the
# parameter files are checked instead.
.PHONY: model-tt wake-tt spectrum plots
MODEL_TT := build/model_tt/spec/model/tt_coef_scale_0.75
WAKE_TT := build/wake_tt/spec/wake/tt_slow_0.0

model-tt: netlists int1-schematic layout model
	rm -rf build/model_tt
	-$(SIM) model --corner tt --at coef_scale=0.75 -j 1 --out build/model_tt
	test -s $(MODEL_TT)/params_fast.txt -a -s $(MODEL_TT)/params_slow.txt

# fast-mode wake-up at tt, three starting states
wake-tt: netlists int1-schematic layout cosim
	rm -rf build/wake_tt
	$(SIM) wake --corner tt --at slow=0 -j 1 --out build/wake_tt

# transistor spectrum at tt against the model, recorded under runs/ (about 90 minutes on one core)
# The deck prints no figure, so the status of the run is ignored and scripts/spectrum.py checks its bits.
spectrum: netlists int1-schematic layout cosim model-tt
	rm -rf build/spectrum
	-$(SIM) spectrum --corner tt -j 1 --out build/spectrum
	python3 scripts/spectrum.py --params $(MODEL_TT)/params_fast.txt

# datasheet plots in doc/
plots: model-tt wake-tt
	python3 scripts/plots.py model-spectrum --fast $(MODEL_TT)/params_fast.txt --slow $(MODEL_TT)/params_slow.txt
	python3 scripts/plots.py sndr-level --fast $(MODEL_TT)/params_fast.txt --slow $(MODEL_TT)/params_slow.txt
	python3 scripts/plots.py wake --case $(WAKE_TT)/wake_case0

# first integrator's layout, drawn by Magic from the scripts in layout/
# Old cells are removed first, because Magic would read them back instead of drawing afresh.
.PHONY: layout
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl layout/draw.tcl layout/ota.tcl layout/cmfb.tcl layout/caps.tcl layout/switches.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/int1.tcl < /dev/null > int1.log 2>&1 || (tail -20 int1.log; exit 1)
	@grep '^int1' $(@D)/int1.log
	@test -s $@

# picture of the first integrator's layout, committed under doc/
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/int1.gds doc/int1_layout.png

clean:
	rm -rf build
