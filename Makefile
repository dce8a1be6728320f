# ======================================================================
# Makefile : tools, tests and sign-off runs of the write data slice
# ======================================================================

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN      := build/bin
CONFIG   := signoff/huadq.toml

TOOLS :=
TESTS :=

.PHONY: all tools test lane lane-cpu signoff serialiser capture plots clean

all: tools

# Each part adds its tools and tests to TOOLS and TESTS.
include $(sort $(wildcard model/*/rules.mk))
include $(sort $(wildcard tests/*/rules.mk))

tools: $(TOOLS)

$(BIN):
	mkdir -p $@

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: tools
	bash tests/run.sh $(TESTS)

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

lane: tools
	signoff sim $(CONFIG) lane --corner tt --at wire_cap=1.5e-16

# Seconds of the main lane transient for each simulated UI, from the
# figures sim_cpu_s and sim_ui that the lane prints, and the CPU minutes
# of the whole lane bench with its block runs and model (bench_cpu_s).
# ngspice's analysis time is wall time, which exceeds the CPU time on a
# loaded machine, so the CPU a UI is also given from the bench's own CPU
# less its block runs, which leaves the transient, the model and the
# eye tools.
LANE_CPU_FIGURES := sim_cpu_s sim_ui bench_cpu_s blocks_cpu_s
LANE_CPU_RUN     := build/lane-cpu

# signoff sim prints only the first figures of a run on the console, so
# they are read from the run's own log.
lane-cpu: tools
	rm -rf $(LANE_CPU_RUN)
	signoff sim $(CONFIG) lane --corner tt --at wire_cap=1.5e-16 --out $(LANE_CPU_RUN)
	python3 -c "import glob, re, sys; \
	  logs = glob.glob('$(LANE_CPU_RUN)/spec/lane/*/command.log'); \
	  sys.exit(f'{len(logs)} lane logs in $(LANE_CPU_RUN), expected 1') if len(logs) != 1 else None; \
	  text = open(logs[0]).read(); \
	  names = '$(LANE_CPU_FIGURES)'.split(); \
	  found = {name: re.search(r'^' + name + r' = ([0-9.eE+-]+)$$', text, re.M) for name in names}; \
	  missing = [name for name in names if not found[name]]; \
	  sys.exit('no ' + ', '.join(missing) + ' figure') if missing else None; \
	  figures = {name: float(found[name].group(1)) for name in names}; \
	  print(f'ngspice seconds a simulated UI: {figures[\"sim_cpu_s\"] / figures[\"sim_ui\"]:.2f}'); \
	  print(f'CPU seconds a simulated UI: {(figures[\"bench_cpu_s\"] - figures[\"blocks_cpu_s\"]) / figures[\"sim_ui\"]:.2f}'); \
	  print(f'CPU minutes of the lane bench: {figures[\"bench_cpu_s\"] / 60:.1f}')"

signoff: tools
	signoff run $(CONFIG)

# ----------------------------------------------------------------------
# Block runs outside the sign-off rows
# ----------------------------------------------------------------------
# The serialiser retiming and the slicer capture order are checked at
# both temperature ends of the slow and fast corners. Each point is one
# ngspice run of about 5 to 15 CPU minutes.

POINTS := "--corner tt" "--corner ss --at temp=-40" "--corner ss --at temp=105" \
          "--corner ff --at temp=-40" "--corner ff --at temp=105"

serialiser: tools
	for point in $(POINTS); do signoff sim $(CONFIG) ser4to1 $$point || exit 1; done

capture: tools
	for point in $(POINTS); do signoff sim $(CONFIG) capture $$point || exit 1; done

# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
# They need matplotlib. The eye is drawn from a finished lane run folder
# at ss (signoff sim $(CONFIG) lane --corner ss --at wire_cap=1.5e-16).
# Every plot prints a line naming its run. Set the label on the command
# line when the plot is drawn from another tree's run folder, since the
# default names the commit of this tree.

LANE_RUN    ?= build/signoff/huadq.sim.lane/spec/lane/ss_wire_cap_1.5e-16
PLOT_COMMIT ?= $(shell git describe --always --dirty)
CHANNEL_RUN ?= make plots, commit $(PLOT_COMMIT), channel model and ngspice .ac
EYE_RUN     ?= signoff sim lane at ss and wire_cap 1.5e-16, commit $(PLOT_COMMIT), schematic (transistors)

plots: tools
	$(BIN)/channel_gen --params model/channel/board.params --loss-db 9.0 --out build/plots/channel
	python3 plots/channel_loss.py build/plots/channel --run "$(CHANNEL_RUN)"
	python3 plots/eye.py $(LANE_RUN) --run "$(EYE_RUN)"

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Block tables
# ----------------------------------------------------------------------
# The tables of the logic bench are committed, one model bench run a
# corner at the nominal channel, each file headed by the command that
# made it.

BLOCK_CORNERS := tt ss ff
BLOCK_RUNS    := build/block-tables

.PHONY: block-tables

block-tables: tools
	for corner in $(BLOCK_CORNERS); do \
	  rm -rf $(BLOCK_RUNS)/$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --at channel_loss_db=9.0 \
	    --out $(BLOCK_RUNS)/$$corner || exit 1; \
	  folder=$$(ls -d $(BLOCK_RUNS)/$$corner/spec/model/*/blocks | head -n 1); \
	  test -n "$$folder" || { echo "no block tables for $$corner" >&2; exit 1; }; \
	  mkdir -p tests/cases/blocks/$$corner || exit 1; \
	  for table in summary pulse delay vref slicers zq; do \
	    source=$$folder/$$table.txt; \
	    test -s $$source || { echo "no $$source" >&2; exit 1; }; \
	    { echo "# generated by: signoff sim $(CONFIG) model --corner $$corner --at channel_loss_db=9.0"; \
	      cat $$source; } > tests/cases/blocks/$$corner/$$table.txt || exit 1; \
	  done; \
	done

# ----------------------------------------------------------------------
# Link model plots and speed
# ----------------------------------------------------------------------
# Both run the model on the committed block tables. The speed is set
# against the transistor lane through its CPU seconds a UI (make
# lane-cpu at tt), since a lane bit is one UI.

MODEL_OPTIONS   := --noise-rms 0.002 --jitter-rms 1e-12 --seed 7 --dm auto
MODEL_PLOTS     := build/plots
MODEL_RUN       ?= make plots-model, commit $(PLOT_COMMIT), model
LANE_CPU_PER_UI ?= 6.08
TRAIN_CORNER    ?= tt
TRAIN_FIGURES   := training_clocks train_done train_flags margin_ui margin_mv window_ui window_mv ber_log10 \
                   worst_dq_time worst_dq_voltage pu_code pd_code dm_code dl_code \
                   $(foreach dq,0 1 2 3 4 5 6 7,vref_code_dq$(dq)) bits_simulated

.PHONY: train plots-model model-speed

# Training of the byte on the link model, with the headline figures
# picked from the full list in build/train_CORNER.txt. A figure that the
# model did not print fails the target.
train: $(BIN)/huadq_model
	mkdir -p build
	$(BIN)/huadq_model --blocks tests/cases/blocks/$(TRAIN_CORNER) $(MODEL_OPTIONS) \
	    > build/train_$(TRAIN_CORNER).txt
	@for figure in $(TRAIN_FIGURES); do \
	  grep -E "^$$figure = " build/train_$(TRAIN_CORNER).txt || \
	    { echo "train: no figure $$figure" >&2; exit 1; }; \
	done

plots-model: $(BIN)/huadq_model
	mkdir -p $(MODEL_PLOTS) doc/img
	$(BIN)/huadq_model --blocks tests/cases/blocks/ss $(MODEL_OPTIONS) \
	    --trace $(MODEL_PLOTS)/training_ss.txt --bathtub $(MODEL_PLOTS)/bathtub_ss.txt \
	    > $(MODEL_PLOTS)/model_ss.txt
	python3 plots/training.py $(MODEL_PLOTS)/training_ss.txt --out doc/img/training_ss.png \
	    --run "$(MODEL_RUN)"
	python3 plots/bathtub.py $(MODEL_PLOTS)/bathtub_ss.txt --out doc/img/bathtub_ss.png \
	    --run "$(MODEL_RUN)"

model-speed: $(BIN)/huadq_model
	mkdir -p build
	$(BIN)/huadq_model --blocks tests/cases/blocks/tt $(MODEL_OPTIONS) > build/model_speed_tt.txt
	awk -v lane=$(LANE_CPU_PER_UI) ' \
	    $$1 == "bits_per_cpu_s" { model = $$3 } \
	    END { \
	        if (model <= 0 || lane <= 0) { print "no bits_per_cpu_s figure or LANE_CPU_PER_UI" > "/dev/stderr"; exit 1 } \
	        printf "bits_per_cpu_s      = %.4g\n", model; \
	        printf "lane_bits_per_cpu_s = %.4g\n", 1 / lane; \
	        printf "model_to_lane       = %.4g\n", model * lane }' build/model_speed_tt.txt

# ----------------------------------------------------------------------
# CI wall time
# ----------------------------------------------------------------------
# A benchmark, not a test: clones the committed tree into a scratch
# folder beside this one and times the whole of .ci/run there. After the
# wall time it gives the CPU of the whole run and each bench's CPU and
# wall minutes from the clone's report and run logs (bench/ci_cost.py).

CI_CLONE := ../huadq-ci-time

.PHONY: ci-time

ci-time:
	rm -rf $(CI_CLONE)
	git clone -q . $(CI_CLONE)
	cd $(CI_CLONE) && start=$$(date +%s) && \
	  CI=true /usr/bin/time -o ci.cpu -f '%U %S' bash .ci/run < /dev/null > ci.log 2>&1; \
	  status=$$?; end=$$(date +%s); tail -n 1 ci.log; \
	  echo "ci_wall_minutes = $$(( (end - start) / 60 ))"; \
	  awk 'NF == 2 && $$1 ~ /^[0-9.]+$$/ { printf "ci_cpu_minutes = %.0f\n", ($$1 + $$2) / 60; found = 1 } \
	       END { if (!found) print "ci_cpu_minutes = not recorded" }' ci.cpu; \
	  python3 bench/ci_cost.py --run build/signoff/huadq || status=1; \
	  echo "ci_exit = $$status"; exit $$status

# ----------------------------------------------------------------------
# Wire loads doubled
# ----------------------------------------------------------------------
# No analog block is drawn, so layout is stood in for by rerunning the
# benches with every wire load doubled. Each run keeps its folder with
# its console, commit and CPU time in run.txt, and a run that fails
# still writes run.txt, so that the table records it as failed. Runs are
# kept between calls: make wire-clean before running on another tree.

WIRE_BENCHES := lane model driver strobe
WIRE_CORNERS ?= tt ss ff
WIRE_LOADS   := 1.5e-16 3e-16
WIRE_RUNS    := build/wire
WIRE_TABLE   := doc/wire_loads.rst
WIRE_DONE    := $(foreach bench,$(WIRE_BENCHES),$(foreach corner,$(WIRE_CORNERS), \
                  $(foreach load,$(WIRE_LOADS),$(WIRE_RUNS)/$(bench)_$(corner)_$(load)/run.txt)))

.PHONY: wire-loads wire-clean

wire-loads: $(WIRE_DONE)
	python3 bench/wire_table.py --runs $(WIRE_RUNS) --corners "$(WIRE_CORNERS)" --out $(WIRE_TABLE)

# One simulation a run (-j 1), so make -j N holds N at once. The exit
# status of signoff sim is kept but not used, since rows restricted to
# other corners fail on any single corner.
$(WIRE_RUNS)/%/run.txt: | tools
	mkdir -p $(WIRE_RUNS)
	set -- $(subst _, ,$*); \
	  command="signoff sim $(CONFIG) $$1 --corner $$2 --at wire_cap=$$3 -j 1 --out $(WIRE_RUNS)/$*"; \
	  commit=$$(git describe --always --dirty); \
	  /usr/bin/time -f "user_s = %U\nsystem_s = %S" -o $(WIRE_RUNS)/$*.cpu \
	    $$command > $(WIRE_RUNS)/$*.log 2>&1; \
	  status=$$?; \
	  mkdir -p $(WIRE_RUNS)/$* && mv $(WIRE_RUNS)/$*.log $(WIRE_RUNS)/$*/console.log && \
	  { echo "bench = $$1"; echo "corner = $$2"; echo "wire_cap = $$3"; \
	    echo "commit = $$commit"; echo "command = $$command"; echo "exit = $$status"; \
	    grep ' = ' $(WIRE_RUNS)/$*.cpu; } > $@.part && \
	  rm -f $(WIRE_RUNS)/$*.cpu && mv $@.part $@

wire-clean:
	rm -rf $(WIRE_RUNS)

# ----------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------
# The locked corners pair process, supply, resistors and temperature one
# way. Each block's shortest bench also runs once where the ranges cross,
# outside CI. The lane runs where the driver's swing is lowest, at the
# single wire load only, so its doubled-load rows are not applicable there.
# Runs are kept between calls: make crossed-clean before running on
# another tree.

CROSS_RUNS  := build/crossed
CROSS_TABLE := doc/crossed_corners.rst

CROSS_ARGS_ss_cold     := --corner ss --at temp=-40
CROSS_ARGS_ff_hot_low  := --corner ff --at temp=105 --at vdd=0.665
CROSS_ARGS_ff_res_high := --corner ff --at temp=-40 --at res_scale=1.2
CROSS_ARGS_ss_res_low  := --corner ss --at temp=105 --at res_scale=0.8
CROSS_ARGS_lane        := --at wire_cap=1.5e-16

CROSS_PLAN := ss_cold-ser4to1 ss_cold-capture ss_cold-strobe \
              ff_hot_low-driver ff_hot_low-strobe ff_hot_low-ser4to1 ff_hot_low-capture \
              ff_res_high-driver ff_res_high-strobe ff_res_high-ser4to1 ff_res_high-capture \
              ss_res_low-driver ss_res_low-strobe ss_res_low-ser4to1 ss_res_low-capture \
              ss_res_low-lane

.PHONY: crossed-corners crossed-clean

crossed-corners: $(foreach run,$(CROSS_PLAN),$(CROSS_RUNS)/$(run)/run.txt)
	python3 bench/crossed_table.py --config $(CONFIG) --runs $(CROSS_RUNS) --plan "$(CROSS_PLAN)" \
	    --out $(CROSS_TABLE)

# A failed run still writes run.txt with its exit status, so the table
# records it. make -j N holds N runs at once.
$(CROSS_RUNS)/%/run.txt: | tools
	mkdir -p $(CROSS_RUNS)
	set -- $(subst -, ,$*); \
	  arguments="$(CROSS_ARGS_$(word 1,$(subst -, ,$*))) $(CROSS_ARGS_$(word 2,$(subst -, ,$*)))"; \
	  command="signoff sim $(CONFIG) $$2 $$arguments -j 1 --out $(CROSS_RUNS)/$*"; \
	  commit=$$(git describe --always --dirty); \
	  /usr/bin/time -f "user_s = %U\nsystem_s = %S" -o $(CROSS_RUNS)/$*.cpu \
	    $$command > $(CROSS_RUNS)/$*.log 2>&1; \
	  status=$$?; \
	  mkdir -p $(CROSS_RUNS)/$* && mv $(CROSS_RUNS)/$*.log $(CROSS_RUNS)/$*/console.log && \
	  { echo "point = $$1"; echo "bench = $$2"; echo "arguments = $$arguments"; \
	    echo "commit = $$commit"; echo "command = $$command"; echo "exit = $$status"; \
	    grep ' = ' $(CROSS_RUNS)/$*.cpu; } > $@.part && \
	  rm -f $(CROSS_RUNS)/$*.cpu && mv $@.part $@

crossed-clean:
	rm -rf $(CROSS_RUNS)

# ----------------------------------------------------------------------
# OpenROAD flow of the logic
# ----------------------------------------------------------------------
# make flow routes huadq_logic on every core (or FLOW_CORES) and prints
# the stage times and the timed figures. flow-check stops after synthesis
# and reads the SDC on the netlist, which is enough to catch a slip in the
# periods, an unconstrained endpoint, or a crossing's bound or count of
# timed paths within a few minutes.

FLOW_RUN   := build/flow/make
FLOW_CHECK := build/flow/check
FLOW_CORES ?= $(shell nproc)
ROUTED_GDS ?= $(FLOW_RUN)/flow/results/asap7/huadq_logic/base/6_final.gds
ROUTED_RUN ?= make flow, commit $(PLOT_COMMIT), routed logic

.PHONY: flow flow-check plot-routed

flow:
	rm -rf $(FLOW_RUN)
	python3 bench/flow.py --work $(FLOW_RUN) --cores $(FLOW_CORES)

flow-check:
	rm -rf $(FLOW_CHECK)
	python3 bench/flow.py --early --work $(FLOW_CHECK) --cores $(FLOW_CORES)

# The plot needs the klayout module and matplotlib in $(PYTHON_EXE).
plot-routed:
	$(PYTHON_EXE) plots/routed.py --gds $(ROUTED_GDS) --run "$(ROUTED_RUN)" \
	    --out doc/img/routed_logic.png

# ----------------------------------------------------------------------
# Drift with temperature
# ----------------------------------------------------------------------
# The model bench runs at both temperature ends of the slow and fast
# corners, and the link is trained on one end's block tables and judged
# on the other's, before and after the re-centre command, both ways.
# Each run keeps its folder and its run.txt, and a failed run still
# writes run.txt with its exit status. Runs are kept between calls, so
# a change to the model reuses them: make drift-clean before running on
# another tree.

DRIFT_RUNS    := build/drift
DRIFT_TABLE   := doc/drift.rst
DRIFT_CORNERS := ss ff
DRIFT_ENDS    := cold hot

DRIFT_TEMP_cold := -40
DRIFT_TEMP_hot  := 105

.PHONY: drift drift-runs drift-clean

DRIFT_WAYS    := $(foreach corner,$(DRIFT_CORNERS),$(corner)_hot-$(corner)_cold $(corner)_cold-$(corner)_hot)

drift-runs: $(foreach corner,$(DRIFT_CORNERS),$(foreach end,$(DRIFT_ENDS), \
              $(DRIFT_RUNS)/$(corner)_$(end)/run.txt))

# Each way trains on its first run's tables and judges on the second's,
# with the options of the model bench. Its figures go to WAY.txt under a
# comment with the command and commit.
drift: drift-runs $(BIN)/huadq_drift
	for way in $(DRIFT_WAYS); do \
	  set -- $$(echo $$way | tr '-' ' '); \
	  train=$$(ls -d $(DRIFT_RUNS)/$$1/spec/model/*/blocks 2>/dev/null | head -n 1); \
	  judge=$$(ls -d $(DRIFT_RUNS)/$$2/spec/model/*/blocks 2>/dev/null | head -n 1); \
	  test -n "$$train" -a -n "$$judge" || \
	    { echo "drift: no block tables for $$way, see $(DRIFT_RUNS)/*/console.log" >&2; exit 1; }; \
	  command="$(BIN)/huadq_drift --train $$train --judge $$judge $(MODEL_OPTIONS)"; \
	  { echo "# command = $$command"; echo "# commit = $$(git describe --always --dirty)"; \
	    $$command; } > $(DRIFT_RUNS)/$$way.txt || exit 1; \
	done
	python3 bench/drift_table.py --runs $(DRIFT_RUNS) --ways "$(DRIFT_WAYS)" --out $(DRIFT_TABLE)

# One model bench at a time: each one holds three ngspice workers.
$(DRIFT_RUNS)/%/run.txt: | tools
	mkdir -p $(DRIFT_RUNS)
	set -- $(subst _, ,$*); \
	  command="signoff sim $(CONFIG) model --corner $$1 --at temp=$(DRIFT_TEMP_$(word 2,$(subst _, ,$*))) --at channel_loss_db=9.0 -j 1 --out $(DRIFT_RUNS)/$*"; \
	  commit=$$(git describe --always --dirty); \
	  /usr/bin/time -f "user_s = %U\nsystem_s = %S" -o $(DRIFT_RUNS)/$*.cpu \
	    $$command > $(DRIFT_RUNS)/$*.log 2>&1; \
	  status=$$?; \
	  mkdir -p $(DRIFT_RUNS)/$* && mv $(DRIFT_RUNS)/$*.log $(DRIFT_RUNS)/$*/console.log && \
	  { echo "corner = $$1"; echo "end = $$2"; echo "temp_c = $(DRIFT_TEMP_$(word 2,$(subst _, ,$*)))"; \
	    echo "commit = $$commit"; echo "command = $$command"; echo "exit = $$status"; \
	    grep ' = ' $(DRIFT_RUNS)/$*.cpu; } > $@.part && \
	  rm -f $(DRIFT_RUNS)/$*.cpu && mv $@.part $@

drift-clean:
	rm -rf $(DRIFT_RUNS)
