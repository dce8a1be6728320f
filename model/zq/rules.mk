# ======================================================================
# rules.mk : ZQ code search and its tests
# ======================================================================

TOOLS += $(BIN)/zq_search

$(BIN)/zq_search: model/zq/zq_search.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

ZQ_CASES := centred offset_positive offset_negative rounding range_ends \
            first_flip never_trips swapped_never_trips below_range \
            bad_decision missing_row swapped_rows short_row fraction empty \
            no_such_file

TESTS += $(foreach case,$(ZQ_CASES),"bash model/zq/test_zq_search.sh $(case)")
TESTS += "python3 model/zq/test_zq_tables.py"
TESTS += "python3 model/zq/test_zq_sweep.py"
TESTS += "python3 model/zq/test_driver_figures.py"
