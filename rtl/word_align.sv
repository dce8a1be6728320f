// ======================================================================
// word_align.sv : per-DQ bit slip and whole-word delay
// ======================================================================

module word_align #(
    parameter int LANES = 8
) (
    input  logic                  clk,
    input  logic [16*LANES-1:0]   raw_word,
    input  logic [4*LANES-1:0]    slip,          // 0..15 bits later in time
    input  logic [2*LANES-1:0]    delay,         // 0..3 words
    output logic [16*LANES-1:0]   slipped_word,
    output logic [16*LANES-1:0]   aligned_word
);

    for (genvar lane = 0; lane < LANES; lane++) begin : lane_align
        logic [15:0] previous;
        logic [31:0] pair;
        logic [15:0] history [3];

        assign pair = {raw_word[16*lane +: 16], previous};

        // No reset, because every word here is replaced within five word
        // clocks and training reads none before its flush
        always_ff @(posedge clk) begin
            previous                    <= raw_word[16*lane +: 16];
            slipped_word[16*lane +: 16] <= pair[{1'b0, slip[4*lane +: 4]} +: 16];
            history[0]                  <= slipped_word[16*lane +: 16];
            history[1]                  <= history[0];
            history[2]                  <= history[1];
            case (delay[2*lane +: 2])
                2'd0:    aligned_word[16*lane +: 16] <= slipped_word[16*lane +: 16];
                2'd1:    aligned_word[16*lane +: 16] <= history[0];
                2'd2:    aligned_word[16*lane +: 16] <= history[1];
                default: aligned_word[16*lane +: 16] <= history[2];
            endcase
        end
    end

endmodule
