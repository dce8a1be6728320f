# ======================================================================
# rules.mk : tests of the crossed-corner table
# ======================================================================

TESTS += "python3 tests/crossed/test_crossed_table.py"
