# pecan-notch

CONFIG := signoff/pecan_notch.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SIM := signoff sim $(CONFIG)
CORES ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: all netlists int1-schematic convert crossed test check signoff pending sweeps ron decision seconds clean

all: netlists int1-schematic

# xschem leaf cells to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym) scripts/netlist_cell.sh
	@mkdir -p $(@D)
	scripts/netlist_cell.sh $* $@

# first integrator with its children, the schematic that its layout is compared with
int1-schematic: build/spice/int1.spice

build/spice/int1.spice: spice/int1.spice build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/tgate.spice scripts/join_netlist.py
	@mkdir -p $(@D)
	python3 scripts/join_netlist.py $@ spice/int1.spice build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/tgate.spice

# main job: the modulator converting +0.3 FS at typical, both speeds
convert: netlists int1-schematic layout
	signoff sim corners/typical.toml dc --corner tt -j $(CORES)

# project tests: measurement code
test:
	python3 -m pytest -v tests

# whole sign-off of every configuration
signoff: netlists int1-schematic layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config -j $(CORES) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending || true

check: test pending signoff

# crossed corners, outside CI
crossed: netlists
	@mkdir -p build/signoff
	scripts/record_config.sh corners/crossed.toml runs/crossed.txt $(CORES)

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
