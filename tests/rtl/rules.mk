# ======================================================================
# rules.mk : lint, synthesis, reset and unit benches of the logic
# ======================================================================

RTL_TEST := tests/rtl

TESTS += "bash $(RTL_TEST)/lint.sh" \
         "bash $(RTL_TEST)/synth.sh" \
         "bash $(RTL_TEST)/reset_test.sh" \
         "bash $(RTL_TEST)/bench.sh prbs" \
         "bash $(RTL_TEST)/bench.sh zq"

# ----------------------------------------------------------------------
# Serialiser and FIFO
# ----------------------------------------------------------------------
# The RX start moves the FIFO write over the whole word, the TX phase
# moves ck0 against the word clock, and the sweeps move the RX clock by
# 3.8 UI while running.

SERDES_POINTS := rx_start=0+tx_phase=0     rx_start=125+tx_phase=1 \
                 rx_start=250+tx_phase=250 rx_start=375+tx_phase=499 \
                 rx_start=500+tx_phase=120 rx_start=625+tx_phase=380 \
                 rx_start=750+tx_phase=0   rx_start=875+tx_phase=250 \
                 rx_start=1000+tx_phase=1  rx_start=1125+tx_phase=499 \
                 rx_start=1250+tx_phase=120 rx_start=1375+tx_phase=380 \
                 rx_start=1500+tx_phase=0  rx_start=1625+tx_phase=250 \
                 rx_start=1750+tx_phase=1  rx_start=1875+tx_phase=499 \
                 sweep=1+rx_start=0        sweep=1+rx_start=1000 \
                 sweep=1+rx_start=1500     jump=1+rx_start=250 \
                 jump=1+rx_start=1750

TESTS += $(foreach point,$(SERDES_POINTS),"bash $(RTL_TEST)/bench.sh serdes +$(subst +, +,$(point))")

# ----------------------------------------------------------------------
# Training through the behavioural loopback
# ----------------------------------------------------------------------
# The delay codes step 4 ps (about four bit windows in range) or 2 ps
# (two windows, one of them cut by a range end at some phases). The
# DAC cases settle Vref with the 5.4 ns of the plan and with 8.03 ns,
# the slowest step measured at ss (code 0 to 1).

TRAIN_CASES := expect_flags=0 \
               rx_phase=130+flight=2600 \
               rx_phase=390+flight=2750 \
               vref_shift=14 \
               vref_shift=-16 \
               dac_tau=5400 \
               dac_tau=5400+vref_shift=14 \
               dac_tau=8030 \
               dac_tau=8030+vref_shift=14 \
               delay_step=2+rx_phase=200 \
               delay_step=2+rx_phase=330+flight=2700 \
               zq_offset=0.015 \
               zq_offset=-0.015 \
               zq_missing=1+expect_flags=1 \
               stopped=1+expect_flags=16 \
               vref_shift=30+expect_flags=2

TESTS += $(foreach case,$(TRAIN_CASES),"bash $(RTL_TEST)/bench.sh train +$(subst +, +,$(case))")
