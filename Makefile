# ebb-quad: one PAM4 write-data lane on ASAP7. `make help` lists the targets.
# Long sweeps are targets of their own; their results are recorded in docs/runs.md.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ebb_quad.toml
CORNER ?= tt

.PHONY: help setup kit lane test pytest signoff pending sim-channel sim-driver sim-pi sim-lane \
        sim-model characterise choose-codes plots clean rtl-lint reset logic rtl-cells bench-model \
        model-report driver-sweep lane-pi-scan lane-wire2x lane-wire2x-tt lane-wire2x-ss logic-bin flow \
        flow-plot margin-account

help:
	@echo "make setup            install what the project uses (apt and pip) and check the tools"
	@echo "make kit              C-only netlists of the benches' kit cells into build/kit/ (every run needs them)"
	@echo "make lane             the main job: the transistor lane at tt (errors, eye, energy, plots)"
	@echo "make test             the tests: pytest, the shared logic binary, signoff run (whole), then signoff/pending"
	@echo "make sim-BENCH        one bench at one corner (CORNER=tt): channel driver pi lane model"
	@echo "make driver-sweep     the driver bench at every de-emphasis code 0..7 at CORNER (CI runs codes 0 and 7)"
	@echo "make lane-pi-scan     the lane at ss (CORNER) on PI codes trained -2, 0, +2 (PI_STEPS), thresholds at the sub-eye centres (not in CI)"
	@echo "make lane-wire2x      the lane bench with the WCK wire loads doubled, at tt and ss (not in CI)"
	@echo "make characterise     the blocks' characterisation at CORNER into model/params/CORNER.json (about 4 min)"
	@echo "make choose-codes     the report of the last lane run: PI and threshold codes nearest its eye centres"
	@echo "make plots            the committed plots (channel loss, eye at tt) from the last lane run"
	@echo "make rtl-lint         the RTL through verilator --lint-only -Wall, iverilog -g2012 and yosys read_slang"
	@echo "make reset            the reset bench: the top in Icarus, every output bit after reset"
	@echo "make logic            the logic bench: cocotb with Verilator, the RTL against the model of 8 lanes"
	@echo "make logic-bin        the logic bench's binary, built once into build/logic_bin for every run to share"
	@echo "make rtl-cells        a yosys synthesis of the top mapped to the ASAP7 cells (count only)"
	@echo "make flow             the logic's layout through the kit's stock OpenROAD flow into build/flow (FLOW_THREADS=1)"
	@echo "make flow-plot        build/plots/layout.png from the last make flow (klayout module of /opt/eda/bin/python)"
	@echo "make bench-model      the model's speed, symbols a second a lane on one core (a benchmark, no test)"
	@echo "make model-report     the model's margins, linear ceiling and neighbour ranking (PARAMS=file, CODES=file)"
	@echo "make margin-account   the margin from an ideal receiver to the product, step by step, at tt ss ff (PARAMS=file, CORNER=c)"

setup:
	bash tools/setup.sh

# The benches' kit cells, C-only, from the kit's netlist (signoff/ebb_quad.toml names them).
KIT_CELLS := BUFx4_ASAP7_75t_R BUFx2_ASAP7_75t_R
kit:
	$(PYTHON) tools/kitcells.py $(KIT_CELLS)

# The main job: the whole transistor lane at the typical corner, its report and its plots.
# tools/lane_job.py runs `signoff sim` on the lane bench, prints the bench's progress while it
# runs, and at the end says which rows were met and which missed, with each miss's entry of
# signoff/pending; a missed row is a result of a run that worked (exit 0), a run that left no
# figures fails. The plots of this run go to build/plots/; only `make plots` rewrites docs/img.
lane: kit
	@$(PYTHON) tools/lane_job.py --corner $(CORNER) --out build/sim/lane_$(CORNER)
	@$(PYTHON) benches/lane.py --report $(LANE_RUN)
	@$(PYTHON) channel/plot_loss.py --out build/plots/channel_loss.png
	@$(PYTHON) benches/lane.py --plot $(LANE_RUN) --png build/plots/eye_$(CORNER).png
	@echo "lane: plots in build/plots/ (channel_loss.png, eye_$(CORNER).png)"

# The tests, as CI runs them. pytest (about 90 s, one process) runs beside the shared logic
# build and `signoff run`, whose benches it does not touch (its tests write only to their own
# temporary folders); its output is printed when it ends, and make test fails if either fails.
test: kit
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pytest_pid=$$!; \
	  $(MAKE) --no-print-directory logic-bin signoff; signoff_status=$$?; \
	  wait $$pytest_pid; pytest_status=$$?; \
	  echo "== pytest (run beside signoff; exit $$pytest_status)"; cat build/pytest.log; \
	  $(MAKE) --no-print-directory pending; \
	  test $$pytest_status -eq 0 && test $$signoff_status -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: kit
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# One bench at one corner, in a run folder of its own: build/sim/BENCH_CORNER.
BENCHES := channel driver pi lane model
$(addprefix sim-,$(BENCHES)): sim-%: kit
	signoff sim $(CONFIG) $* --corner $(CORNER) --out build/sim/$*_$(CORNER)

LANE_RUN := build/sim/lane_$(CORNER)/spec/lane/$(CORNER)

# The driver bench at every de-emphasis code, each on both of its loads: into the reference load
# (50 ohm and the pad's 200 fF beside the driver's back-termination), as its rows read codes 0
# and 7, which are all that CI runs, and into the channel (the reported *_channel_* figures); the
# per-code figures go to docs/runs.md and the datasheet.
driver-sweep: kit
	signoff sim $(CONFIG) driver --corner $(CORNER) --at kd_all=1 --out build/sim/driver_sweep_$(CORNER)

# The lane bench with the WCK path's wire loads doubled, at tt and ss, one run folder each
# (build/sim/lane_wire2x_C); not in CI, its results are recorded in docs/runs.md. Each corner is
# a target of its own, so `make -j2 lane-wire2x` runs the two side by side (two ngspice
# processes each). signoff sim exits non-zero when a row is missed; the other corner still runs.
WIRE2X_CORNERS := tt ss
lane-wire2x: $(addprefix lane-wire2x-,$(WIRE2X_CORNERS))
$(addprefix lane-wire2x-,$(WIRE2X_CORNERS)): lane-wire2x-%: kit
	-signoff sim $(CONFIG) lane --corner $* --at wire_wck_scale=2.0 --out build/sim/lane_wire2x_$*

# The lane's report: eye centre against the clock edges and the thresholds against the sub-eye
# centres, with the PI and threshold codes nearest them (a check of the training's codes).
choose-codes:
	$(PYTHON) benches/lane.py --report $(LANE_RUN)

# The landing figures' direction: the transistor lane on PI codes about the trained one (PI_STEPS,
# default -2 0 2: two codes, 7.8 ps, beyond the PI's own steps' unevenness), the other codes the
# training's and the thresholds those nearest the sub-eye centres by the lane report of
# PI_SCAN_FROM (a lane bench run folder at the corner: make sim-lane CORNER=ss, or CI's), each run
# in a folder of its own under build/sim/lane_pi_scan_C; prints each run's PI code, errors,
# sub-eyes, landing figures and the phase's own readings (tools/lane_pi_scan.py). CORNER is ss
# unless given. Not in CI: its results are recorded in docs/runs.md. PI_SCAN_JOBS runs at once
# (each one ngspice thread and its Python; no characterisation).
SCAN_CORNER = $(if $(filter file,$(origin CORNER)),ss,$(CORNER))
PI_SCAN_FROM ?= build/sim/lane_$(SCAN_CORNER)/spec/lane/$(SCAN_CORNER)
PI_STEPS ?= -2 0 2
PI_SCAN_JOBS ?= 1
lane-pi-scan: kit
	$(PYTHON) tools/lane_pi_scan.py --from $(PI_SCAN_FROM) --corner $(SCAN_CORNER) --steps $(PI_STEPS) \
	  --jobs $(PI_SCAN_JOBS)

# The characterisation of the blocks for the model at one corner (a configuration of its own that
# includes the project's; no row), its parameter file copied to model/params/CORNER.json.
CHAR_RUN := build/sim/char_$(CORNER)/spec/characterise/$(CORNER)
characterise: kit
	signoff sim benches/characterise.toml characterise --corner $(CORNER) --out build/sim/char_$(CORNER)
	test -s $(CHAR_RUN)/params.json
	mkdir -p model/params
	cp $(CHAR_RUN)/params.json model/params/$(CORNER).json

# The committed plots in docs/img, each from its generator (the PNG's footer names it and its
# input): the channel's loss; the eye at each corner from the lane bench's run folder there (the
# first that exists of build/sim/lane_C/spec/lane/C, from `make lane CORNER=C`, and
# $(SIGNOFF_RUN)/spec/lane/C, from `make signoff`); the bathtub at tt, from a training on
# model/params/tt.json; the training trace (the logic bench's case train_tt); the logic's layout
# from the flow's run folder. A missing run folder stops it with its name.
SIGNOFF_RUN ?= build/signoff/ebb_quad
PLOT_CORNERS := tt ss ff
plots:
	$(PYTHON) channel/plot_loss.py --out docs/img/channel_loss.png
	@for c in $(PLOT_CORNERS); do \
	  run=build/sim/lane_$$c/spec/lane/$$c; \
	  test -s $$run/lane_summary.json || run=$(SIGNOFF_RUN)/spec/lane/$$c; \
	  test -s $$run/lane_summary.json || { echo "plots: no lane run at $$c (build/sim/lane_$$c or $(SIGNOFF_RUN)): make lane CORNER=$$c"; exit 1; }; \
	  echo "$(PYTHON) benches/lane.py --plot $$run --png docs/img/eye_$$c.png"; \
	  $(PYTHON) benches/lane.py --plot $$run --png docs/img/eye_$$c.png || exit 1; \
	done
	$(PYTHON) rtl/tb/logic/run.py --train model/params/tt.json --json build/plots/train_tt.json --workdir build/plots/train_tt
	$(PYTHON) model/plot_bathtub.py model/params/tt.json build/plots/train_tt.json --png docs/img/bathtub_tt.png
	$(PYTHON) rtl/tb/logic/run.py --cases train_tt --workdir build/plots/trace --trace docs/img/training_trace.png
	@run=build/flow; test -d $$run/orfs || run=$(SIGNOFF_RUN)/spec/flow/tt; \
	  echo "$(EDA_PYTHON) flow/plot_layout.py $$run --out docs/img/layout.png"; \
	  $(EDA_PYTHON) flow/plot_layout.py $$run --out docs/img/layout.png

# ---- The logic (rtl/): lint in the three tools, the reset bench, the logic bench ----
RTL_SOURCES := $(shell cat rtl/sources.f)
VERILATOR ?= /usr/local/bin/verilator

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module ebb_quad_top $(RTL_SOURCES)
	mkdir -p build/rtl && iverilog -g2012 -o build/rtl/lint.vvp -s ebb_quad_top $(RTL_SOURCES)
	yosys -q -p "read_slang $(RTL_SOURCES); hierarchy -top ebb_quad_top"

reset:
	$(PYTHON) rtl/tb/reset/run.py

logic:
	$(PYTHON) rtl/tb/logic/run.py --trace build/plots/training_trace.png

# The logic bench's binary, built once before signoff runs the benches: the logic bench and the
# trainings of the model and lane benches take it while the stamp beside it matches their tree's
# RTL sources, wrapper, flags and tools (rtl/tb/logic/run.py checks it on every run; a copy
# with patched RTL builds its own).
logic-bin:
	$(PYTHON) rtl/tb/logic/run.py --build-shared

# Cell count on ASAP7 (slow corner libraries of the stock flow's platform), for sizing only.
ASAP7_LIB := /opt/orfs/flow/platforms/asap7/lib/NLDM
rtl-cells:
	mkdir -p build/rtl/lib
	for f in SIMPLE AO OA INVBUF; do zcat $(ASAP7_LIB)/asap7sc7p5t_$${f}_RVT_SS_nldm_2*.lib.gz > build/rtl/lib/$$f.lib; done
	cp $(ASAP7_LIB)/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib build/rtl/lib/SEQ.lib
	yosys -p "read_slang $(RTL_SOURCES); synth -top ebb_quad_top -flatten; \
	  dfflibmap -liberty build/rtl/lib/SEQ.lib; \
	  abc -liberty build/rtl/lib/SIMPLE.lib -liberty build/rtl/lib/AO.lib -liberty build/rtl/lib/OA.lib -liberty build/rtl/lib/INVBUF.lib; \
	  opt_clean; stat" > build/rtl/cells.log
	grep -E "^ +[0-9]+ +(cells|DFF|HB1|INVx1)" build/rtl/cells.log | tail -4

# The logic's layout: the kit's stock OpenROAD-flow-scripts asap7 flow on the top, then its timing
# one corner at a time (flow/run.py). `make flow` runs the whole flow, detailed route included
# (FLOW_THROUGH=grt stops at the global route, as the flow bench of signoff/ebb_quad.toml does in
# CI). The picture is drawn from that run's DEF into build/plots/ (`make plots` draws the
# committed one).
FLOW_THREADS ?= 1
FLOW_THROUGH ?= final
EDA_PYTHON ?= /opt/eda/bin/python
flow:
	$(PYTHON) flow/run.py --threads $(FLOW_THREADS) --through $(FLOW_THROUGH) --workdir build/flow

flow-plot:
	$(EDA_PYTHON) flow/plot_layout.py build/flow --out build/plots/layout.png

PARAMS_FILE = $(if $(PARAMS),$(PARAMS),model/params/$(CORNER).json)

# The model's speed on the corner's parameter file (PARAMS=file for another).
bench-model:
	$(PYTHON) model/bench_speed.py $(PARAMS_FILE)

# The model's figures from a parameter file (default: the corner's model/params/CORNER.json).
model-report:
	$(PYTHON) model/report.py $(PARAMS_FILE) $(if $(CODES),--codes $(CODES))

# The margin's account (model/account.py) at each corner: the model bench's trainings on
# model/params/CORNER.json (8 seeds, ACCOUNT_JOBS at a time), the margin row, then the account on
# the row's lane, its table and the bench's account figures (tools/margin_account.py). CORNER=c
# for one corner; PARAMS=file for one file (its own corner); TRAININGS=DIR reads the trainings'
# results from DIR/CORNER (or DIR with PARAMS) instead of running them; ACCOUNT_LANE=SEED:LANE or
# worst-2mv the account on that lane (tools/margin_account.py --lane). About 5 CPU-minutes a
# corner with the trainings (docs/runs.md, "The margin's account (2026-12-21)").
ACCOUNT_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt ss ff)
ACCOUNT_JOBS ?= 2
margin-account:
	@$(if $(TRAININGS),true,$(MAKE) --no-print-directory logic-bin)
	@$(if $(PARAMS),$(PYTHON) tools/margin_account.py $(PARAMS) --jobs $(ACCOUNT_JOBS) \
	  $(if $(TRAININGS),--trainings $(TRAININGS)) $(if $(ACCOUNT_LANE),--lane $(ACCOUNT_LANE)),set -e; \
	for c in $(ACCOUNT_CORNERS); do \
	  echo "== margin account at $$c (model/params/$$c.json)"; \
	  $(PYTHON) tools/margin_account.py model/params/$$c.json --corner $$c --jobs $(ACCOUNT_JOBS) \
	    --workdir build/account/$$c $(if $(TRAININGS),--trainings $(TRAININGS)/$$c) \
	    $(if $(ACCOUNT_LANE),--lane $(ACCOUNT_LANE)); \
	done)

clean:
	rm -rf build
