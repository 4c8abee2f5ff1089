# Quad-Carve: 10 Gb/s NRZ quarter-rate pulse-carving transmitter on IHP SG13G2.
# Everything builds from source into build/. `make` lists the targets.

PYTHON   ?= python3# override: make PYTHON=/path/to/python
CORNER   ?= tt# corner of the block benches: tt ss_hot ss_cold ff_cold
PDK_ROOT ?= $(error PDK_ROOT is not set: the IHP SG13G2 kit is needed)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK_ROOT

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CHANNEL  := build/channel/channel14.spice
# KLayout's Python for the layout scripts (the kit's run_drc.py and run_lvs.py use the same)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(error PYTHON_EXE is not set: a Python with the klayout module is needed))
# drawn blocks: the GDS (build/gds) and the netlist that is simulated in their place
# (for ffe_driver and carve_mux4 their extractions reduced by layout/reduce_pex.py)
LAYOUTS  := build/gds/pad_esd.gds build/pex/pad_esd.spice \
            build/gds/ffe_driver.gds build/pex/ffe_driver.spice build/pex/ffe_driver_rc.spice \
            build/pex/ffe_driver_reduced.spice build/pex/ffe_driver_rc_reduced.spice \
            build/gds/carve_mux4.gds build/extracted/carve_mux4.spice build/pex/carve_mux4_reduced.spice \
            build/extracted/carve_mux4_rc.spice build/pex/carve_mux4_rc_reduced.spice
# reduce_pex's threshold: capacitors under this many fF between two nodes off vss move to
# vss (docs/datasheet.md, "Reduced extractions", was run at 0.1; another value is unchecked)
PEX_MIN_FF ?= 0.1# override: make layout PEX_MIN_FF=0.05

.DEFAULT_GOAL := help
.PHONY: help deps tools netlists channel layout layout-png build lane lanes logic flow model dcc nearend rl test signoff pending clean

help: ## list the targets
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

deps: build/.deps ## install the Python packages the project imports (pip, once)
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

tools: ## stop with a clear error when a tool or the kit is missing
	@for t in ngspice xschem magic signoff iverilog vvp $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || \
	  { echo "no ihp-sg13g2 kit under $(PDK_ROOT)" >&2; exit 1; }

netlists: $(NETLISTS) ## xschem netlists of every leaf cell (seconds)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) | tools
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.xschem.log 2>&1 \
	  || { cat build/cells/$*.xschem.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "$<: symbol missing" >&2; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$<: no .subckt $* in the netlist" >&2; rm -f $@; exit 1; }

channel: $(CHANNEL) ## the channel's SPICE model, its check and the loss plot (about a minute)
$(CHANNEL): channel/*.py build/.deps
	$(PYTHON) -m channel.build --out build/channel --names ch14 ch18 --plot docs/plots/channel_loss.png
	$(PYTHON) -m channel.check

layout: $(LAYOUTS) ## the drawn blocks' GDS and the extractions simulated in their place (seconds)
build/gds/pad_esd.gds: layout/pad_esd.py | tools
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/pad_esd.py $@
build/pex/pad_esd.spice: build/gds/pad_esd.gds layout/pad_esd_extract.py
	@mkdir -p build/pex
	$(KLAYOUT_PY) layout/pad_esd_extract.py $< $@

# the GDS and, beside it, the drawn wires' table (build/gds/ffe_driver.wires.json)
build/gds/ffe_driver.gds: layout/ffe_driver.py layout/ffe_driver_seg.py layout/ffe_driver_kit.py layout/ffe_driver_wires.py | tools
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/ffe_driver.py $@
build/gds/ffe_driver.wires.json: build/gds/ffe_driver.gds
	@test -f $@ || { echo "$@ missing: layout/ffe_driver.py writes it with the GDS" >&2; exit 1; }
# Magic's extraction (signoff's extractor, capacitance only), then the identical
# parallel units written once with m: the capacitance-only netlist
build/extracted/ffe_driver.spice: build/gds/ffe_driver.gds build/cells/ffe_driver.spice layout/ffe_driver_extract.toml
	signoff extract layout/ffe_driver_extract.toml ffe_driver
build/pex/ffe_driver.spice: build/extracted/ffe_driver.spice layout/merge_parallel.py
	@mkdir -p build/pex
	$(PYTHON) layout/merge_parallel.py $< $@
# the same with the drawn wires' resistance (layout/wire_resistance.py), then merged
build/extracted/ffe_driver_rc.spice: build/extracted/ffe_driver.spice build/gds/ffe_driver.wires.json layout/wire_resistance.py
	$(PYTHON) layout/wire_resistance.py build/extracted/ffe_driver.spice build/gds/ffe_driver.wires.json $@
build/pex/ffe_driver_rc.spice: build/extracted/ffe_driver_rc.spice layout/merge_parallel.py
	@mkdir -p build/pex
	$(PYTHON) layout/merge_parallel.py $< $@

# the simulated netlists of ffe_driver (from the two above): the floating nodes folded and
# the capacitors under PEX_MIN_FF off vss moved to vss; every device line and port as it was
build/pex/%_reduced.spice: build/pex/%.spice layout/reduce_pex.py
	$(PYTHON) layout/reduce_pex.py $< $@ --threshold-ff $(PEX_MIN_FF)

# carve_mux4: the GDS, signoff's own extraction of it (Magic, capacitance only) and that
# extraction reduced as the driver's (build/pex/carve_mux4_reduced.spice: kept for the
# comparisons that name it themselves, docs/datasheet.md "Wire resistance at each
# corner"; no configuration and no bench run by hand simulates it). The configurations
# name the netlist with resistance below as the cell's extraction, so `signoff extract`
# runs through layout/carve_mux4_extract.toml, which names none (as the driver's does).
# One recipe makes both files.
build/gds/carve_mux4.gds: layout/carve_mux4.py layout/carve_mux4_wires.py layout/ffe_driver_kit.py layout/ffe_driver.py | tools
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/carve_mux4.py $@
build/gds/carve_mux4.wires.json: build/gds/carve_mux4.gds
	@test -f $@ || { echo "$@ missing: layout/carve_mux4.py writes it with the GDS" >&2; exit 1; }
build/extracted/carve_mux4.spice build/pex/carve_mux4_reduced.spice &: build/gds/carve_mux4.gds build/cells/carve_mux4.spice \
  layout/carve_mux4_extract.toml signoff/carve.limits.toml layout/reduce_pex.py
	@mkdir -p build/pex
	signoff extract layout/carve_mux4_extract.toml carve_mux4
	$(PYTHON) layout/reduce_pex.py build/extracted/carve_mux4.spice build/pex/carve_mux4_reduced.spice --threshold-ff $(PEX_MIN_FF)
# the same extraction with the drawn wires' resistance (layout/carve_mux4_wires.py's table,
# layout/wire_resistance.py: each wire the kit's parasitic-wire model at the corner), reduced
# alike: the netlist that signoff/carve.toml, signoff/quadcarve.toml and the benches run
# by hand (benches/spicekit.py DRAWN) simulate. The fault
# carve_window3_gate_phase (signoff/quadcarve.toml) builds it on its patched copy: the
# patch moves QGB3's clock input in the layout script and in the wires table's generator
# alike, since wire_resistance.py stops on an attach rule that matches no pin.
build/extracted/carve_mux4_rc.spice: build/extracted/carve_mux4.spice build/gds/carve_mux4.wires.json layout/wire_resistance.py
	$(PYTHON) layout/wire_resistance.py build/extracted/carve_mux4.spice build/gds/carve_mux4.wires.json $@
build/pex/carve_mux4_rc_reduced.spice: build/extracted/carve_mux4_rc.spice layout/reduce_pex.py
	@mkdir -p build/pex
	$(PYTHON) layout/reduce_pex.py $< $@ --threshold-ff $(PEX_MIN_FF)

layout-png: build/gds/pad_esd.gds build/gds/ffe_driver.gds build/gds/carve_mux4.gds ## the layout pictures in docs/plots
	$(KLAYOUT_PY) layout/pad_esd_png.py build/gds/pad_esd.gds docs/plots/pad_esd_layout.png
	$(KLAYOUT_PY) layout/ffe_driver.py build/gds/ffe_driver.gds --png docs/plots/ffe_driver_layout.png
	$(KLAYOUT_PY) layout/carve_mux4.py build/gds/carve_mux4.gds --png docs/plots/carve_mux4_layout.png

build: netlists channel layout ## everything the benches need

lane: build ## the main job: the lane at the typical corner, its figures and far-end eye (CPU minutes)
	$(PYTHON) benches/lane.py --corner tt --plot docs/plots/eye_lane_tt.png

lanes: build ## the lane at all four corners, one after another (CPU minutes each; results in build/lane/)
	@for c in tt ss_hot ss_cold ff_cold; do echo "== lane $$c"; \
	  $(PYTHON) benches/lane.py --corner $$c || exit $$?; done

logic: ## the logic's self-checking bench and reset test in Icarus (seconds)
	$(PYTHON) benches/logic.py

FLOW_HOME ?= $(error FLOW_HOME is not set: OpenROAD-flow-scripts is needed)
FLOW_RUN := build/flow
flow: ## the logic's OpenROAD flow on ihp-sg13g2 (flow/run.sh into build/flow, 2 threads, about 13 minutes), its figures, docs/plots/logic_layout.png
	$(PYTHON) benches/flow.py
	klayout -zz -r flow/plot_layout.py -rd gds=$(FLOW_RUN)/results/ihp-sg13g2/qc_logic/base/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd size=640 -rd out=docs/plots/logic_layout.png

model: build ## the statistical-eye model on the block runs of CORNER (about a CPU minute)
	$(PYTHON) benches/model.py --corner $(CORNER)

dcc: build ## duty correction at CORNER from a 45 % start: transistors, the logic in Icarus (CPU minutes)
	$(PYTHON) benches/dcc.py --corner $(CORNER) --duty-in 45

nearend: build ## the driver settled at its pads at CORNER: swing, de-emphasis, droop, edges, common mode, jitter (signoff sim)
	signoff sim signoff/quadcarve.toml nearend --corner $(CORNER)

rl: build ## differential return loss of the driver with pads at CORNER (signoff sim)
	signoff sim signoff/quadcarve.toml rl --corner $(CORNER)

# The configurations run side by side: quadcarve (the lane, with the flow first among
# its benches) on every core, each other configuration on SIGNOFF_SMALL_J cores beside
# it; each writes its own log, printed in turn once all have ended.
NPROC          ?= $(shell nproc)# override: make signoff NPROC=2
SIGNOFF_SMALL_J ?= 2# cores of each configuration other than quadcarve
SIGNOFF_LOGS   := build/signoff-logs
signoff: build ## signoff run, whole, on each configuration in signoff/, side by side (tens of minutes)
	@mkdir -p $(SIGNOFF_LOGS); rc=0; pids=""; names=""; \
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); j=$(SIGNOFF_SMALL_J); [ $$n = quadcarve ] && j=$(NPROC); \
	  echo "== signoff run $$c -j $$j (log $(SIGNOFF_LOGS)/$$n.log)"; \
	  signoff run $$c -j $$j >$(SIGNOFF_LOGS)/$$n.log 2>&1 & pids="$$pids $$!"; names="$$names $$n"; \
	done; \
	set -- $$names; for p in $$pids; do wait $$p || rc=$$?; \
	  echo "== signoff run signoff/$$1.toml"; cat $(SIGNOFF_LOGS)/$$1.log; shift; done; \
	exit $$rc

pending: ## print signoff/pending: every row, cell and fault not met or not built yet
	@echo "== signoff/pending"; cat signoff/pending

test: build ## the test command: pytest, then signoff run whole, then the pending list
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

clean: ## remove build/
	rm -rf build
