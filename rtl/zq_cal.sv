// ======================================================================
// zq_cal.sv : pull-up and pull-down code search
// ======================================================================

module zq_cal #(
    parameter int STEP_LIMIT = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    output logic [5:0] pu_code,
    output logic [5:0] pd_code,
    output logic       zq_step,
    output logic       zq_swap,
    output logic       zq_strobe,
    input  logic       zq_decision,

    output logic       busy,
    output logic       timeout,
    output logic [5:0] trip_normal,
    output logic [5:0] trip_swapped
);

    localparam logic [5:0] CODE_DEFAULT = 6'd31;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        STROBE,
        WAIT
    } state_t;

    state_t      state;
    logic [5:0]  result;
    logic [2:0]  bit_index;    // 5..0 approximation, 7 and 6 verify
    logic [5:0]  trial;
    logic [9:0]  step_clocks;
    logic        rising;
    logic [5:0]  kept;
    logic [5:0]  next_trial;
    logic [5:0]  trip_mean;

    // A decision of 1 always means the node has passed the reference in
    // the direction the code moves it: up for the pull-up code, down for
    // the pull-down code, with the comparator inputs either way round.
    assign rising = zq_decision ^ zq_swap ^ zq_step;

    assign kept       = rising ? result : trial;
    assign next_trial = kept | (6'd1 << (bit_index - 3'd1));
    assign trip_mean  = 6'(({1'b0, trip_normal} + {1'b0, trial}) >> 1);

    // ------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------
    // Each search is six successive-approximation decisions to the
    // largest code that has not tripped, then two decisions that confirm
    // a trip between that code and the next. A search that finds no trip
    // inside the range starts again until the step runs out of time.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            busy         <= 1'b0;
            timeout      <= 1'b0;
            pu_code      <= CODE_DEFAULT;
            pd_code      <= CODE_DEFAULT;
            zq_step      <= 1'b0;
            zq_swap      <= 1'b0;
            zq_strobe    <= 1'b0;
            result       <= '0;
            bit_index    <= '0;
            trial        <= '0;
            step_clocks  <= '0;
            trip_normal  <= '0;
            trip_swapped <= '0;
        end else begin
            step_clocks <= step_clocks + 10'd1;

            case (state)
                IDLE: begin
                    zq_strobe <= 1'b0;
                    if (start) begin
                        busy        <= 1'b1;
                        timeout     <= 1'b0;
                        pd_code     <= CODE_DEFAULT;
                        zq_step     <= 1'b0;
                        zq_swap     <= 1'b0;
                        result      <= '0;
                        bit_index   <= 3'd5;
                        trial       <= 6'd32;
                        pu_code     <= 6'd32;
                        step_clocks <= '0;
                        state       <= SETTLE;
                    end
                end

                SETTLE: begin
                    zq_strobe <= 1'b1;
                    state     <= STROBE;
                end

                STROBE: begin
                    zq_strobe <= 1'b0;
                    state     <= WAIT;
                end

                WAIT: begin
                    state <= SETTLE;

                    if (step_clocks >= 10'(STEP_LIMIT)) begin
                        // Step timed out: keep the default code
                        timeout <= 1'b1;
                        next_step(CODE_DEFAULT);
                    end else if (bit_index <= 3'd5) begin
                        // Approximation
                        result <= kept;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            trial     <= next_trial;
                            set_code(next_trial);
                        end else if (kept == 6'd63) begin
                            start_search();
                        end else begin
                            bit_index <= 3'd6;
                            trial     <= kept;
                            set_code(kept);
                        end
                    end else if (bit_index == 3'd6) begin
                        // Confirm the code below the trip
                        if (rising) begin
                            start_search();
                        end else begin
                            bit_index <= 3'd7;
                            trial     <= result + 6'd1;
                            set_code(result + 6'd1);
                        end
                    end else begin
                        // Confirm the trip code
                        if (!rising) begin
                            start_search();
                        end else if (!zq_swap) begin
                            trip_normal <= trial;
                            zq_swap     <= 1'b1;
                            start_search();
                        end else begin
                            trip_swapped <= trial;
                            next_step(trip_mean);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    task automatic set_code(input logic [5:0] code);
        if (zq_step) pd_code <= code;
        else         pu_code <= code;
    endtask

    task automatic start_search();
        result    <= '0;
        bit_index <= 3'd5;
        trial     <= 6'd32;
        set_code(6'd32);
    endtask

    task automatic next_step(input logic [5:0] code);
        zq_swap <= 1'b0;
        if (!zq_step) begin
            pu_code     <= code;
            zq_step     <= 1'b1;
            step_clocks <= '0;
            result      <= '0;
            bit_index   <= 3'd5;
            trial       <= 6'd32;
            pd_code     <= 6'd32;
        end else begin
            pd_code <= code;
            zq_step <= 1'b0;
            busy    <= 1'b0;
            state   <= IDLE;
        end
    endtask

endmodule
