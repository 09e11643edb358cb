# opphase: make targets. `make` lists them.
SHELL := /bin/bash
# The project's Python packages live in a virtual environment under build/ (a distribution's own python3 refuses
# pip installs); its bin comes first on PATH for every target, so that the benches' scripts, which signoff runs
# as `python3 benches/...`, find them. BASE_PYTHON makes the environment.
VENV ?= build/venv
BASE_PYTHON ?= python3
PYTHON ?= $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
SIGNOFF ?= signoff
CONFIG := signoff/opphase.toml
CORNER ?= typ
# the words that name a run, for the README tables that make readme renders from it
RUN ?= the last signoff run in build/signoff/opphase
BANDS_RUN ?= the last signoff run in build/signoff/bands
export MPLCONFIGDIR ?= /tmp/opphase-mpl
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.DEFAULT_GOAL := help
.PHONY: help setup test pytest signoff bands loop ring replica replica-start mpd jitter phases flow flow-plot bench benches behavioural loop-design loop-values plots readme clean logic-lint logic-params

help:  ## list the targets
	@echo "opphase make targets:"
	@grep -E '^[a-z][a-z0-9_-]*:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | awk -F'\t' '{printf "  %-14s %s\n", $$1, $$2}'

setup:  ## make the virtual environment build/venv and install the Python packages the project imports into it
	@[ -x $(VENV)/bin/python3 ] || $(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q -r requirements.txt

test: pytest signoff  ## the measurement code's tests, then signoff run on every configuration in signoff/

pytest:  ## the measurement code's tests (in the environment that make setup made)
	@command -v $(PYTHON) >/dev/null || { echo "no $(PYTHON): run make setup first"; exit 1; }
	$(PYTHON) -m pytest

signoff:  ## signoff run, whole, on every configuration in signoff/ (its last line is the verdict)
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

bands:  ## the band rows at the crossings of the ranges: signoff run signoff/bands.toml (the ring bench without its gain windows at five corners, about 21 CPU minutes)
	$(SIGNOFF) run signoff/bands.toml

loop:  ## the transistor loop bench (its pre-stage, then its three pieces side by side) at CORNER
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ring:  ## the ring's tuning bench at CORNER (default typ)
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

replica:  ## the ring's replica loop's margins (the row replica_margin) at CORNER
	$(SIGNOFF) sim $(CONFIG) replica --corner $(CORNER)

replica-start:  ## the replica loop's margins and then its start from a supply ramp, at CORNER (in no row)
	$(SIGNOFF) sim $(CONFIG) replica_start --corner $(CORNER)

mpd:  ## the multiphase phase detector's reading at CORNER
	$(SIGNOFF) sim $(CONFIG) mpd --corner $(CORNER)

jitter:  ## the jitter estimate at typical (the ring's ISF and the devices' .noise through the locked loop; half an hour)
	$(SIGNOFF) sim $(CONFIG) jitter --corner typ

phases:  ## the phase spacing of the ring at 16 mismatch samples, typical (about 10 CPU minutes)
	$(SIGNOFF) sim $(CONFIG) phases --corner typ

flow:  ## the logic through Yosys and the stock OpenROAD flow (bench flow; about 12 CPU minutes, 7 of wall)
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow-bench

flow-plot:  ## docs/img/flow_routed.png from the last make flow (KLayout's Python, PYTHON_EXE)
	@[ -n "$(PYTHON_EXE)" ] || { echo "flow-plot: PYTHON_EXE (a Python with the klayout module) is not set"; exit 2; }
	$(PYTHON_EXE) flow/plot.py build/flow-bench/spec/flow/typ --out docs/img/flow_routed.png

bench:  ## one bench: make bench BENCH=pfd [CORNER=slow]
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

benches:  ## every block bench at CORNER (they are not rows, so signoff run leaves them out)
	@set -e; for b in bias refbuf pfd pump v2i div2 div_dummy buf_load sampler_load cml2cmos div5 buf ref2cml sampler; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER); done

behavioural:  ## the loop's behavioural phase-domain deck (bandwidth, peaking, step response)
	cd benches && ngspice -b loop_behavioural.sp | grep -E '^[a-z_0-9]+ = '

# loop-design and loop-values take the ring's gains (K_INT, K_PROP, MHz/V) and the pumps' currents (I_INT, I_PROP,
# uA) of one run; loop-design without I_INT and I_PROP takes the design's 20 and 48 uA (model/loop_design.py)
loop-design:  ## print the loop's values from the ring's measured gains: make loop-design K_INT=.. K_PROP=.. (MHz/V)
	$(PYTHON) -m model.loop_design --k-int $(K_INT) --k-prop $(K_PROP) $(if $(I_INT),--i-int $(I_INT)) $(if $(I_PROP),--i-prop $(I_PROP))

loop-values:  ## write benches/loop_values.inc: make loop-values K_INT=.. K_PROP=.. I_INT=.. I_PROP=.. SOURCE="their run"
	@[ -n "$(SOURCE)" ] || { echo "loop-values: give SOURCE, the run that measured the gains and currents"; exit 2; }
	@[ -n "$(K_INT)" ] && [ -n "$(K_PROP)" ] && [ -n "$(I_INT)" ] && [ -n "$(I_PROP)" ] || { echo "loop-values: give K_INT, K_PROP, I_INT and I_PROP from that run"; exit 2; }
	$(PYTHON) -m model.loop_design --k-int $(K_INT) --k-prop $(K_PROP) --i-int $(I_INT) --i-prop $(I_PROP) --spice --source "$(SOURCE)" > benches/loop_values.inc.new
	mv benches/loop_values.inc.new benches/loop_values.inc

plots:  ## copy the ring's tuning curves and draw the model's cold start from the last typical-corner runs into docs/img
	$(PYTHON) docs/collect_plots.py
	$(PYTHON) docs/plot_coldstart.py build/signoff/opphase/spec/model/typ

readme:  ## render README's tables from the last signoff runs (RUN="its words" for the own rows, times and jitter tables, BANDS_RUN for the bands' tables)
	$(PYTHON) docs/render_results.py build/signoff/opphase/spec/values.csv README.md
	$(PYTHON) docs/render_results.py build/signoff/opphase README.md --limits signoff/opphase.toml --markers own --run "$(RUN)"
	$(PYTHON) docs/render_times.py build/signoff/opphase README.md --run "$(RUN)"
	$(PYTHON) docs/render_jitter.py build/signoff/opphase README.md --run "$(RUN)"
	$(PYTHON) docs/render_results.py build/signoff/bands README.md --limits signoff/bands.toml --markers bands --run "$(BANDS_RUN)"
	$(PYTHON) docs/render_times.py build/signoff/bands README.md --markers bands-times --run "$(BANDS_RUN)"

# the logic's files, one module a file: every file in logic/ (as model/logic_files.py gives them to the benches),
# and the kit's functional model of the capture's SRAM macro (read with FUNCTIONAL defined)
LOGIC_SV := $(sort $(wildcard logic/*.sv))
SRAM_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram/verilog/,RM_IHPSG13_1P_64x64_c2_bm_bist.v RM_IHPSG13_1P_core_behavioral_bm_bist.v)
logic-lint:  ## the logic through Verilator -Wall and Yosys read_slang + synth (no latch); prints the cell count
	verilator --lint-only -Wall -DFUNCTIONAL --top-module opphase_ctrl logic/lint.vlt $(LOGIC_SV) $(SRAM_MODELS)
	@mkdir -p build/work/logic-lint
	yosys -q -l build/work/logic-lint/yosys.log -c logic/lint.tcl
	@! grep -E '^Warning:' build/work/logic-lint/yosys.log
	@awk '/cells$$/ {print "logic.cells = " $$1; exit}' build/work/logic-lint/stat.txt

logic-params:  ## write sim/logic_params.inc: make logic-params FROM=PARAMS.inc RUN="the run: command, date, corner" COMMIT=its-commit
	@[ -n "$(FROM)" ] && [ -n "$(RUN)" ] && [ -n "$(COMMIT)" ] || { echo "logic-params: give FROM (a model bench run's params.inc), RUN and COMMIT"; exit 2; }
	$(PYTHON) sim/logic_bench.py --write-params "$(FROM)" --run "$(RUN)" --commit "$(COMMIT)"

clean:  ## remove build/
	rm -rf build
