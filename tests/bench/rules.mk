# ======================================================================
# rules.mk : self-tests of the bench measuring functions
# ======================================================================

TESTS += "python3 bench/capture.py --self-test" \
         "python3 bench/ser4to1.py --self-test" \
         "python3 bench/strobe.py --self-test"

TESTS += "python3 tests/cases/lane/test_lane.py" \
         "python3 tests/cases/lane/test_phase.py" \
         "python3 tests/cases/lane/test_link.py"
