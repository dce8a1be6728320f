// ======================================================================
// word_align.sv : per-DQ bit slip and whole-word delay
// ======================================================================

module word_align #(
    parameter int LANES = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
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

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                previous                    <= '0;
                slipped_word[16*lane +: 16] <= '0;
                aligned_word[16*lane +: 16] <= '0;
                for (int depth = 0; depth < 3; depth++)
                    history[depth] <= '0;
            end else begin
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
