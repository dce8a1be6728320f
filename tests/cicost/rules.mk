# ======================================================================
# rules.mk : tests of the work count and its table
# ======================================================================

TESTS += "python3 tests/cicost/test_ci_cost.py" \
         "python3 tests/cicost/test_work.py"
