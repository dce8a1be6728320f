# ======================================================================
# rules.mk : self-checking logic bench
# ======================================================================

LOGIC_DIR     := tests/logic
LOGIC_SOURCES := $(wildcard $(LOGIC_DIR)/*.cpp)
LOGIC_HEADERS := $(wildcard $(LOGIC_DIR)/*.h)
LOGIC_TABLES  := tests/cases/logic/synthetic

TOOLS += $(BIN)/logic_bench

# The bench shares the model's Verilated logic, because two Verilated
# copies of huadq_logic cannot be linked into one program.
$(BIN)/logic_bench: $(LOGIC_SOURCES) $(LOGIC_HEADERS) $(LINK_LIBS) | $(BIN)
	$(CXX) $(CXXFLAGS) $(LINK_INCLUDE) -isystem $(VERILATED_DIR) \
	    -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd \
	    -o $@ $(LOGIC_SOURCES) $(LINK_LIBS) $(LINK_LDFLAGS)

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
# The bench's own failures are figures of the sign-off row, so these
# tests only check that it runs, prints and fails without its tables.
# The sign-off row starts every register at zero, so the whole bench is
# run here again from random initial values at two fixed seeds, and
# every case must pass.

LOGIC_TESTS       := runs missing_tables tables random_init_seed
LOGIC_RANDOM_SEED := 11 12

TESTS += $(foreach name,$(LOGIC_TESTS),"bash $(LOGIC_DIR)/test.sh $(name)")
TESTS += $(foreach seed,$(LOGIC_RANDOM_SEED),"bash $(LOGIC_DIR)/test.sh random_init $(seed)")

# Cases listed as misses in tests/known_misses run once more on their own,
# each as its own test, so that every other case still gates the runs above.
LOGIC_MISSES := $(shell sed -n 's/^bash tests\/logic\/test\.sh case //p' tests/known_misses 2>/dev/null)

TESTS += $(foreach name,$(LOGIC_MISSES),"bash $(LOGIC_DIR)/test.sh case $(name)")
