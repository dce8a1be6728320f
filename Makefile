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
	signoff sim $(CONFIG) lane --corner tt

# CPU seconds of the main lane transient for each simulated UI, from the
# figures sim_cpu_s and sim_ui that the lane prints at tt.
lane-cpu: tools
	signoff sim $(CONFIG) lane --corner tt | tee build/lane_cpu.log
	python3 -c "import re, sys; text = open('build/lane_cpu.log').read(); \
	  cpu = re.search(r'sim_cpu_s=([0-9.eE+-]+)', text); ui = re.search(r'sim_ui=([0-9.eE+-]+)', text); \
	  sys.exit('no sim_cpu_s or sim_ui figure') if not (cpu and ui) else \
	  print(f'CPU seconds a simulated UI: {float(cpu.group(1)) / float(ui.group(1)):.1f}')"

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
# They need matplotlib. The eye is drawn from a finished lane run folder.

LANE_RUN := build/signoff/huadq.sim.lane/spec/lane/tt

plots: tools
	$(BIN)/channel_gen --params model/channel/board.params --loss-db 9.0 --out build/plots/channel
	python3 plots/channel_loss.py build/plots/channel
	python3 plots/eye.py $(LANE_RUN)

clean:
	rm -rf build
