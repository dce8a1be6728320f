# ======================================================================
# rules.mk : measurement tools and their tests
# ======================================================================

MEASURE_DIR    := model/measure
MEASURE_SHARED := $(MEASURE_DIR)/measure.cpp $(MEASURE_DIR)/measure.h
MEASURE_TOOLS  := bitcmp eye energy impedance
MEASURE_CASES  := tests/cases/measure

TOOLS += $(addprefix $(BIN)/,$(MEASURE_TOOLS)) $(BIN)/measure_cases

$(addprefix $(BIN)/,$(MEASURE_TOOLS)): $(BIN)/%: $(MEASURE_DIR)/%.cpp $(MEASURE_SHARED) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(filter %.cpp,$^)

$(BIN)/measure_cases: $(MEASURE_DIR)/cases.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

# The case files are kept in the tree. Rewrite them after a change to
# cases.cpp, and the first test below fails until that is done.
.PHONY: measure-cases
measure-cases: $(BIN)/measure_cases
	mkdir -p $(MEASURE_CASES)
	$(BIN)/measure_cases $(MEASURE_CASES)

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
# Each name is a case of tests.sh.

MEASURE_TESTS := \
    case_files \
    bitcmp_planted bitcmp_falling_edge bitcmp_quarter bitcmp_quarter_mixed bitcmp_window \
    bitcmp_word bitcmp_word_early bitcmp_word_next bitcmp_word_swapped \
    bitcmp_pick_late bitcmp_pick_early bitcmp_stop_rounded bitcmp_past_stop \
    bitcmp_too_few bitcmp_outside bitcmp_empty_window bitcmp_no_column bitcmp_unpaired \
    bitcmp_garbled_bits bitcmp_no_bits bitcmp_no_capture bitcmp_bad_number \
    bitcmp_unknown_option \
    reader_missing reader_garbled_row reader_short_row reader_blank_row reader_backwards \
    reader_header_only reader_no_header \
    eye_trapezoid eye_straddle eye_ones_isi eye_zeros_isi eye_late eye_early \
    eye_inverted eye_coarse_steps eye_period_narrowed eye_period_ambiguous eye_too_few \
    eye_outside eye_lags_swapped eye_no_column eye_garbled_bits \
    energy_known energy_reordered energy_reversed energy_no_column energy_no_weight \
    energy_negative_weight energy_same_name energy_no_bits energy_outside \
    energy_garbled_row \
    impedance_pullup_45 impedance_pulldown_55 impedance_pullup_55 impedance_pulldown_45 \
    impedance_falling_sweep impedance_bent impedance_no_current impedance_reversed \
    impedance_coarse impedance_narrow impedance_pad_current impedance_transient \
    impedance_bad_span

TESTS += $(foreach name,$(MEASURE_TESTS),'bash $(MEASURE_DIR)/tests.sh $(name)')
