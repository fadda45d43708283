# romtia build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem_home)
LEAVES := tia_core supply_filter prepare monostable diffpair followers bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PATTERNS := build/patterns/burst.spice build/patterns/burst_long.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

.PHONY: all build netlists patterns model model-check bursts test pytest signoff blocks plots clean

all: bursts

build: netlists patterns gds model

netlists: $(NETLISTS)

patterns: $(PATTERNS)

# xschem needs a writable ~/.xschem, and CI runs with an empty HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

model: build/model/romtia_afe.osdi

build/model/romtia_afe.osdi: model/romtia_afe.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(PATTERNS): romtia_measure/patterns.py
	$(PYTHON) -m romtia_measure.patterns build/patterns

# main job: weak, strong and weak bursts through the whole front end at typical
bursts: build
	signoff sim signoff/romtia.toml burst_long --corner typical

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  started=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "== $$config took $$(( $$(date +%s) - started )) s"; \
	done

# block benches used while sizing: make blocks CORNER=slow_cold
CORNER ?= typical
blocks: netlists
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/blocks/
	$(PYTHON) -m romtia_measure.corners $(CORNER) > benches/blocks/corner.spice
	@for deck in $(BLOCK_BENCHES); do \
	  echo "== $$deck"; \
	  (cd benches/blocks && ngspice -b $$(basename $$deck)) || exit 1; \
	done

# the model's 100 bursts on the transistors too, about 32 CPU-minutes: make model-check CORNER=typical
model-check: build
	signoff sim signoff/romtia.toml model --corner $(CORNER) --out build/model_check
	$(PYTHON) -m romtia_measure.model_check build/model_check/spec/model/$(CORNER)

# the model's defaults from the model bench's typical fit: make model-defaults
.PHONY: model-defaults
model-defaults: build
	signoff sim signoff/romtia.toml model --corner typical --out build/model_defaults
	$(PYTHON) -m romtia_measure.model_defaults build/model_defaults/spec/model/typical model/romtia_afe.va

# bursts of rising level at each gain, for the datasheet's ranges: make gain-range CORNER=slow_cold
.PHONY: gain-range
gain-range: build
	signoff sim benches/studies.toml gain_range --corner $(CORNER) --out build/gain_range

# datasheet plots, from these runs of the benches (needs matplotlib)
plots: build
	signoff sim signoff/romtia.toml ac
	signoff sim signoff/romtia.toml psrr --samples 0
	signoff sim signoff/romtia.toml noise
	signoff sim signoff/romtia.toml switch --samples 0
	signoff sim signoff/romtia.toml wake --corner typical
	signoff sim signoff/romtia.toml burst_long --corner typical
	$(PYTHON) -m romtia_measure.plots doc/plots

clean:
	rm -rf build

# tia_core layout: Magic with the kit's device generators, then EXTBlock over the rppd
# resistors, which Magic leaves out of its GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)

.PHONY: gds layout-plot

gds: build/gds/tia_core.gds

build/gds/tia_core.gds: layout/tia_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl < /dev/null > build/gds/tia_core.log 2>&1
	@test -f $@ || { grep -v '^Moving label\|^Couldn' build/gds/tia_core.log | tail -5; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout-plot: build/gds/tia_core.gds
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< doc/plots/tia_core_layout.png

# wake_seq through the stock OpenROAD flow, then the SPICE of its routed netlist
# and the romtia top cell. It takes minutes, so it is not part of build, and
# netlist/romtia.spice is committed.
FLOW_NETLIST := build/flow/results/ihp-sg13g2/wake_seq/base/6_final.v

.PHONY: logic-netlist

logic-netlist:
	flow/run.sh
	$(PYTHON) -m romtia_measure.gates $(FLOW_NETLIST) netlist/romtia.spice
