// ======================================================================
// prbs.sv : PRBS-7/15 word generator and per-DQ checkers
// ======================================================================

module prbs #(
    parameter int LANES = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  select_15,     // 0 PRBS-7, 1 PRBS-15

    output logic [15:0]           tx_word,

    input  logic [16*LANES-1:0]   rx_words,
    output logic [LANES-1:0]      word_error,
    output logic [LANES-1:0]      word_zero
);

    // ------------------------------------------------------------------
    // Generator
    // ------------------------------------------------------------------
    // Bit 0 of a word is first in time. The state is the last 15 bits
    // sent, newest in bit 14. On a change of sequence the state is
    // reloaded with ones, because the last seven bits of PRBS-15 can all
    // be zero and would stall PRBS-7.

    logic [14:0] state;
    logic        select_last;
    logic [30:0] stream;

    always_comb begin
        stream = {16'd0, state};
        for (int n = 15; n < 31; n++)
            stream[n] = select_15 ? stream[n - 14] ^ stream[n - 15]
                                  : stream[n - 6]  ^ stream[n - 7];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= '1;
            select_last <= 1'b0;
            tx_word     <= '0;
        end else begin
            select_last <= select_15;
            if (select_15 != select_last) begin
                state   <= '1;
                tx_word <= tx_word;
            end else begin
                state   <= stream[30:16];
                tx_word <= stream[30:15];
            end
        end

    // ------------------------------------------------------------------
    // Self-synchronising checkers
    // ------------------------------------------------------------------
    // A word of all zeros or all ones is an error, since neither sequence
    // holds a run of 16 equal bits and a dead slicer or stopped strobe
    // gives one.

    for (genvar lane = 0; lane < LANES; lane++) begin : lane_check
        logic [15:0] word;
        logic [14:0] history;
        logic [30:0] received;
        logic [15:0] syndrome;

        assign word     = rx_words[16*lane +: 16];
        assign received = {word, history};

        always_comb
            for (int n = 0; n < 16; n++)
                syndrome[n] = select_15 ? received[n + 15] ^ received[n + 1] ^ received[n]
                                        : received[n + 15] ^ received[n + 9] ^ received[n + 8];

        // No reset on the history, because it is refilled by the next word
        always_ff @(posedge clk)
            history <= word[15:1];

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                word_error[lane] <= 1'b1;
                word_zero[lane]  <= 1'b1;
            end else begin
                word_error[lane] <= (|syndrome) || (word == 16'h0000) || (word == 16'hFFFF);
                word_zero[lane]  <= word == 16'h0000;
            end
    end

endmodule
