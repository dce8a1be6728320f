# ======================================================================
# rules.mk : tests of the flow bench and the constraint check
# ======================================================================

TESTS += "python3 tests/flow/test_flow.py" \
         "make -s flow-check" \
         "bash tests/flow/false_path.sh"
