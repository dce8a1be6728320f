# ======================================================================
# constraint.sdc : clocks, crossings and boundary of huadq_logic (ps)
# ======================================================================

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------

create_clock -name clk_word -period 2000 [get_ports clk_word]
create_clock -name clk_tx   -period 500  [get_ports clk_tx]
create_clock -name clk_rx   -period 500  [get_ports clk_rx]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# The clocks share a source but no known phase, so every crossing is
# bounded by the time the RTL leaves it and its hold check is cut.

# The 16:4 stage loads the word 0.5 to 1.5 ns after the word edge, and
# the toggle must reach its first synchroniser within one ck0 cycle.
set_max_delay 500 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_tx]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_tx]

# An entry is read at least 2000 ps after its write when the read pointer
# locks. The read then runs free, and a re-centre over the whole line after
# a temperature swing moves clk_rx up to 530 ps later at ss (code 0 to 127),
# which leaves about 1470 ps, so the entries get 1400 ps.
#
# A late Gray pointer only makes the read lock later, because the read
# stays two entries behind the pointer it sees. The pointer is bounded so
# that the skew between its two bits stays far inside the 2000 ps between
# steps, and the synchroniser never sees both bits change at once.
set_max_delay 1400 -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks clk_word]
set_max_delay 500  -ignore_clock_latency -from [get_clocks clk_rx] -to [get_pins -hierarchical *gray_meta*/D]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks clk_word]

# ----------------------------------------------------------------------
# Word clock ports
# ----------------------------------------------------------------------

set word_inputs  [list rst_n reg_write reg_addr* reg_wdata* zq_decision]
set word_outputs [list reg_rdata* dqs_enable pu_code* pd_code* dm_code* dl_code* vref_code* \
                       zq_step zq_swap zq_strobe train_done train_flags*]

set_input_delay  400 -clock clk_word [get_ports $word_inputs]
set_output_delay 400 -clock clk_word [get_ports $word_outputs]

# The reset is released in each domain by its own synchroniser, so its
# path into the 2 GHz domains is bounded like a crossing.
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks {clk_tx clk_rx}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks {clk_tx clk_rx}]

# ----------------------------------------------------------------------
# Slicer bits
# ----------------------------------------------------------------------
# Kit flip-flops (DFFHQNx1) retime every slicer bit on ph1, 2 UI ahead of
# clk_rx (ph3), so a bit changes 250 ps after each clk_rx edge plus their
# clock-to-Q of 28 ps (ff) to 85 ps (ss).

set_input_delay -max 335 -clock clk_rx [get_ports rx_bits*]
set_input_delay -min 278 -clock clk_rx [get_ports rx_bits*]

# ----------------------------------------------------------------------
# Serialiser nibbles
# ----------------------------------------------------------------------
# ser4to1 samples tx_bits on ck2, the falling edge of clk_tx. Its input
# flip-flop is taken as the kit DFFHQNx1 (setup 25 ps at ss, hold 5 ps at ff).

set_output_delay -max  25 -clock clk_tx -clock_fall [get_ports tx_bits*]
set_output_delay -min  -5 -clock clk_tx -clock_fall [get_ports tx_bits*]
