// ======================================================================
// reset_tb.sv : unknown outputs after reset release
// ======================================================================

`timescale 1ps/1ps

module reset_tb;

    logic        clk_word = 0, clk_tx = 0, clk_rx = 0, rst_n = 1;
    logic        reg_write = 0;
    logic [5:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0, reg_rdata;
    logic [31:0] tx_bits, rx_bits = 0;
    logic        dqs_enable;
    logic [5:0]  pu_code, pd_code;
    logic [1:0]  dm_code;
    logic [6:0]  dl_code;
    logic [47:0] vref_code;
    logic        zq_step, zq_swap, zq_strobe, zq_decision = 0;
    logic        train_done;
    logic [4:0]  train_flags;

    huadq_logic dut (.*);

    // ------------------------------------------------------------------
    // Clocks and inputs
    // ------------------------------------------------------------------
    // The RX clock runs at an odd phase to the word clock. Every input
    // is driven with known values throughout.

    always #1000 clk_word = !clk_word;
    always #250  clk_tx   = !clk_tx;
    initial begin
        #137;
        forever #250 clk_rx = !clk_rx;
    end

    always @(posedge clk_rx)   rx_bits     <= $urandom;
    always @(posedge clk_word) zq_decision <= $urandom_range(1);
    always @(posedge clk_word) reg_addr    <= reg_addr + 6'd1;

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    logic [126:0] outputs;
    int           unknown;

    assign outputs = {reg_rdata, tx_bits, dqs_enable, pu_code, pd_code, dm_code, dl_code,
                      vref_code, zq_step, zq_swap, zq_strobe, train_done, train_flags};

    initial begin
        #10 rst_n = 0;
        repeat (10) @(posedge clk_word);
        #300 rst_n = 1;
        repeat (300) @(posedge clk_word);

        unknown = 0;
        for (int n = 0; n < $bits(outputs); n++)
            if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1) unknown++;
        $display("output_bits = %0d", $bits(outputs));
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
