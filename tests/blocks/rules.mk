# ======================================================================
# rules.mk : self-test of the block table measurements
# ======================================================================

TESTS += "python3 bench/blocks.py --self-test"
