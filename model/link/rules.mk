# ======================================================================
# rules.mk : link model library, huadq_model and their tests
# ======================================================================

LINK_DIR        := model/link
LINK_BUILD      := build/link
VERILATED_DIR   := build/verilated
VERILATOR       ?= verilator
VERILATOR_ROOT  := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL_SOURCES     := $(sort $(wildcard rtl/*.sv))

# Benches that link the model use these three.
LINK_INCLUDE    := -I$(LINK_DIR)
LINK_LIBS       := $(LINK_BUILD)/liblink.a $(VERILATED_DIR)/Vhuadq_logic__ALL.a \
                   $(VERILATED_DIR)/libverilated.a
LINK_LDFLAGS    := -pthread -latomic

LINK_PLAIN      := tables pulse eye drift
LINK_OBJECTS    := $(addprefix $(LINK_BUILD)/,$(addsuffix .o,$(LINK_PLAIN) link))

TOOLS += $(BIN)/huadq_model $(BIN)/link_check $(BIN)/huadq_drift

# ----------------------------------------------------------------------
# Verilated logic
# ----------------------------------------------------------------------
# Verilator's own warnings are printed but do not stop the build, so
# that a lint finding in the RTL shows up in its own lint run instead.
#
# --x-initial-edge fires every edge once at the first evaluation. Without
# it Verilator applies an asynchronous reset only on a falling edge, so a
# reset that is low from the start never acts, and the receive side,
# which has no clock during reset, keeps its power-up pointers.
#
# Verilator leaves an archive alone when its objects are unchanged, so
# both are touched to keep them newer than the sources and this file.

$(VERILATED_DIR)/Vhuadq_logic__ALL.a $(VERILATED_DIR)/libverilated.a &: $(RTL_SOURCES) $(LINK_DIR)/rules.mk
	$(VERILATOR) --cc --build -O2 -Wno-fatal --x-initial-edge -Mdir $(VERILATED_DIR) \
	    --top-module huadq_logic -CFLAGS "-O2 -std=c++17" $(RTL_SOURCES)
	touch $(VERILATED_DIR)/Vhuadq_logic__ALL.a $(VERILATED_DIR)/libverilated.a

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

$(LINK_BUILD):
	mkdir -p $@

$(addprefix $(LINK_BUILD)/,$(addsuffix .o,$(LINK_PLAIN))): $(LINK_BUILD)/%.o: \
        $(LINK_DIR)/%.cpp $(LINK_DIR)/link.h | $(LINK_BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# The Verilated headers are included as system headers, so that -Werror
# does not apply to their code.
$(LINK_BUILD)/link.o: $(LINK_DIR)/link.cpp $(LINK_DIR)/link.h \
        $(VERILATED_DIR)/Vhuadq_logic__ALL.a | $(LINK_BUILD)
	$(CXX) $(CXXFLAGS) -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT)/include \
	    -isystem $(VERILATOR_ROOT)/include/vltstd -c -o $@ $<

$(LINK_BUILD)/drift.o: $(LINK_DIR)/drift.h

$(LINK_BUILD)/liblink.a: $(LINK_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BIN)/huadq_model: $(LINK_DIR)/main.cpp $(LINK_DIR)/options.h $(LINK_LIBS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(LINK_INCLUDE) -o $@ $< $(LINK_LIBS) $(LINK_LDFLAGS)

$(BIN)/link_check: $(LINK_DIR)/check.cpp $(LINK_DIR)/drift.h $(LINK_LIBS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(LINK_INCLUDE) -o $@ $< $(LINK_LIBS) $(LINK_LDFLAGS)

$(BIN)/huadq_drift: $(LINK_DIR)/drift_main.cpp $(LINK_DIR)/drift.h $(LINK_DIR)/options.h $(LINK_LIBS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(LINK_INCLUDE) -o $@ $< $(LINK_LIBS) $(LINK_LDFLAGS)

# ----------------------------------------------------------------------
# Test tables
# ----------------------------------------------------------------------
# The tables in tests/cases/link/ are kept in the tree. Rewrite them
# after a change to cases.py, and the first test below fails until that
# is done.

.PHONY: link-cases
link-cases:
	python3 $(LINK_DIR)/cases.py tests/cases/link

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
# Each name is a case of tests.sh.

LINK_TESTS := \
    case_files superposition dac_settling \
    eye_noiseless eye_offset_sign eye_noise eye_jitter eye_ber worst_order_a worst_order_b \
    margin_centre margin_off_centre margin_near_edge margin_voltage_off_centre margin_outside \
    slicer_order_a slicer_order_b margin_refused \
    crosscheck_noise crosscheck_jitter \
    capture_timing capture_timing_odd_late table_missing table_garbled table_short table_order table_no_summary_value \
    table_no_phase table_no_tree_delay table_no_step table_no_folder strobe_latency_known \
    model_run wave_writer \
    drift_known drift_order drift_divider drift_refused swing_known swing_order framing_known delivered_known \
    drift_run drift_run_turned drift_run_far

TESTS += $(foreach name,$(LINK_TESTS),'bash $(LINK_DIR)/tests.sh $(name)')
