// ======================================================================
// prbs_tb.sv : PRBS generator and checker unit bench
// ======================================================================

`timescale 1ps/1ps

module prbs_tb;

    logic        clk = 0, rst_n = 0;
    logic        select_15 = 0;
    logic [15:0] tx_word;
    logic [15:0] rx_word = 0;
    logic        word_error, word_zero;
    int          failures = 0;

    prbs #(.LANES(1)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .select_15  (select_15),
        .tx_word    (tx_word),
        .rx_words   (rx_word),
        .word_error (word_error),
        .word_zero  (word_zero)
    );

    always #1000 clk = !clk;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // ------------------------------------------------------------------
    // Reference sequences
    // ------------------------------------------------------------------
    // A textbook Fibonacci register, one bit a step, from all ones

    logic [6:0]  lfsr7  = '1;
    logic [14:0] lfsr15 = '1;

    function automatic logic [15:0] next_word7();
        logic [15:0] word;
        for (int k = 0; k < 16; k++) begin
            word[k] = lfsr7[6] ^ lfsr7[5];
            lfsr7   = {lfsr7[5:0], word[k]};
        end
        return word;
    endfunction

    function automatic logic [15:0] next_word15();
        logic [15:0] word;
        for (int k = 0; k < 16; k++) begin
            word[k] = lfsr15[14] ^ lfsr15[13];
            lfsr15  = {lfsr15[13:0], word[k]};
        end
        return word;
    endfunction

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    logic [15:0] first [4];
    logic [15:0] expected;
    int          ones;
    int          errors;

    initial begin
        repeat (2) @(posedge clk);
        #100 rst_n = 1;

        // Known start of PRBS-7 from all ones, bit 0 first
        for (int n = 0; n < 4; n++) begin
            @(posedge clk); #1;
            first[n] = tx_word;
        end
        check(first[0] == 16'h3040 && first[1] == 16'h4f14 && first[2] == 16'h5734 && first[3] == 16'h70be,
              $sformatf("PRBS-7 start %h %h %h %h", first[0], first[1], first[2], first[3]));

        // 127 words against the reference register, one period of 64 ones a 127 bits
        for (int n = 0; n < 4; n++) void'(next_word7());
        ones = 0;
        for (int n = 0; n < 127; n++) begin
            @(posedge clk); #1;
            expected = next_word7();
            check(tx_word == expected, $sformatf("PRBS-7 word %0d: %h against %h", n, tx_word, expected));
            ones += $countones(tx_word);
        end
        check(ones == 64 * 16, $sformatf("PRBS-7 ones in 127 words: %0d", ones));

        // Checker in loopback: no error once its history is filled
        errors = 0;
        for (int n = 0; n < 300; n++) begin
            @(negedge clk) rx_word = tx_word;
            @(posedge clk); #1;
            if (n >= 2 && word_error) errors++;
        end
        check(errors == 0, $sformatf("PRBS-7 loopback errors %0d", errors));

        // One wrong bit is an error, and the checker recovers
        @(negedge clk) rx_word = tx_word ^ 16'h0100;
        @(posedge clk); #1;
        check(word_error, "single bit error not flagged");
        errors = 0;
        for (int n = 0; n < 20; n++) begin
            @(negedge clk) rx_word = tx_word;
            @(posedge clk); #1;
            if (n >= 1 && word_error) errors++;
        end
        check(errors == 0, "checker did not recover after a single error");

        // Words of all zeros and all ones are errors
        @(negedge clk) rx_word = 16'h0000;
        @(posedge clk); #1;
        check(word_error && word_zero, "all-zero word not flagged");
        @(negedge clk) rx_word = 16'h0000;
        @(posedge clk); #1;
        check(word_error, "second all-zero word not flagged");
        @(negedge clk) rx_word = 16'hFFFF;
        @(posedge clk); #1;
        check(word_error && !word_zero, "all-ones word not flagged");

        // PRBS-15 and back, three times
        for (int round = 0; round < 3; round++) begin
            @(negedge clk) select_15 = 1;
            lfsr15 = '1;
            @(posedge clk); #1;
            errors = 0;
            for (int n = 0; n < 2100; n++) begin
                @(negedge clk) rx_word = tx_word;
                @(posedge clk); #1;
                expected = next_word15();
                check(tx_word == expected, $sformatf("PRBS-15 word %0d: %h against %h", n, tx_word, expected));
                if (n >= 3 && word_error) errors++;
            end
            check(errors == 0, $sformatf("PRBS-15 loopback errors %0d", errors));

            @(negedge clk) select_15 = 0;
            lfsr7 = '1;
            @(posedge clk); #1;
            errors = 0;
            for (int n = 0; n < 300; n++) begin
                @(negedge clk) rx_word = tx_word;
                @(posedge clk); #1;
                expected = next_word7();
                check(tx_word == expected, $sformatf("PRBS-7 word %0d after PRBS-15: %h", n, tx_word));
                if (n >= 3 && word_error) errors++;
            end
            check(errors == 0, $sformatf("PRBS-7 loopback errors after PRBS-15 %0d", errors));
        end

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "prbs bench failed");
        $finish;
    end

endmodule
