// ======================================================================
// ser16to4.sv : word to four 2 Gb/s streams per DQ
// ======================================================================

module ser16to4 #(
    parameter int LANES = 8
) (
    input  logic                  clk_tx,
    input  logic                  rst_n,         // released on clk_tx
    input  logic [16*LANES-1:0]   word,          // word clock domain
    input  logic                  word_toggle,   // word clock domain
    output logic [4*LANES-1:0]    tx_bits
);

    // ------------------------------------------------------------------
    // Load phase from the word clock
    // ------------------------------------------------------------------
    // The toggle is seen on the third ck0 edge after the word clock edge
    // at the latest (fourth with a metastable first flop). Loading three
    // edges after that puts the load between 0.5 ns and 1.5 ns into the
    // 2 ns word, clear of both word edges at every phase. The counter is
    // set once and then runs free, as both clocks come from one source.

    logic [2:0] toggle_sync;
    logic       locked;
    logic [1:0] count;

    always_ff @(posedge clk_tx or negedge rst_n)
        if (!rst_n) toggle_sync <= '0;
        else        toggle_sync <= {toggle_sync[1:0], word_toggle};

    always_ff @(posedge clk_tx or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            count  <= '0;
        end else if (!locked && (toggle_sync[2] != toggle_sync[1])) begin
            locked <= 1'b1;
            count  <= 2'd1;
        end else begin
            count  <= count + 2'd1;
        end

    // ------------------------------------------------------------------
    // Shift out four bits a ck0 cycle
    // ------------------------------------------------------------------

    logic [16*LANES-1:0] shift;

    // No reset on the shift register, because it shifts in zeros until
    // the first load and so is clear four ck0 edges after the release
    always_ff @(posedge clk_tx)
        if (locked && count == 2'd3) shift <= word;
        else
            for (int lane = 0; lane < LANES; lane++)
                shift[16*lane +: 16] <= {4'd0, shift[16*lane + 4 +: 12]};

    always_ff @(posedge clk_tx or negedge rst_n)
        if (!rst_n) begin
            tx_bits <= '0;
        end else if (locked && count == 2'd3) begin
            for (int lane = 0; lane < LANES; lane++)
                tx_bits[4*lane +: 4] <= word[16*lane +: 4];
        end else begin
            for (int lane = 0; lane < LANES; lane++)
                tx_bits[4*lane +: 4] <= shift[16*lane + 4 +: 4];
        end

endmodule
