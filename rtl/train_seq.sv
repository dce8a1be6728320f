// ======================================================================
// train_seq.sv : ZQ, strobe, Vref and word alignment sequencer
// ======================================================================

module train_seq #(
    parameter int LANES = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  recentre_start,

    // Settings
    input  logic [5:0]            vref_start,
    input  logic [3:0]            rx_latency,
    input  logic [4:0]            dac_wait_step,
    input  logic [4:0]            dac_wait_jump,

    // ZQ calibration
    output logic                  zq_start,
    input  logic                  zq_busy,
    input  logic                  zq_timeout,

    // Receive path
    input  logic                  rx_active,
    input  logic [LANES-1:0]      word_error,
    input  logic [LANES-1:0]      word_zero,
    input  logic [16*LANES-1:0]   slipped_word,
    input  logic [15:0]           tx_word,

    // Codes
    output logic                  dqs_enable,
    output logic [6:0]            dl_code,
    output logic [6*LANES-1:0]    vref_code,
    output logic [4*LANES-1:0]    slip,
    output logic [2*LANES-1:0]    delay,
    output logic                  align_pattern,

    // Status
    output logic                  done,
    output logic [4:0]            flags,
    output logic [3:0]            phase,
    output logic [15:0]           training_clocks,
    output logic [6:0]            window_left,
    output logic [6:0]            window_right
);

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    // A delay code acts only on strobe edges that enter the line after
    // it, which reach the slicers 3.1 to 4.7 ns later. The guard of 2
    // word clocks books part of each code's first word under the code
    // before it. A guard of 5 covers the latency but lets the four-word
    // check pass codes at the ragged edge of the ss window, which trains
    // up to 2 codes off the centre, so the guard stays at 2 until the
    // fine sweep checks a whole PRBS-7 period at each code.
    localparam int          CHECK_WORDS   = 4;
    localparam logic [4:0]  DL_GUARD      = 5'd2;
    localparam logic [10:0] RX_LIMIT      = 11'd64;
    localparam logic [10:0] STROBE_LIMIT  = 11'd320;
    localparam logic [10:0] VREF_LIMIT    = 11'd1280;
    localparam logic [10:0] ALIGN_LIMIT   = 11'd200;
    localparam logic [5:0]  RETRY_STEP    = 6'd6;
    localparam int          FLUSH_CLOCKS  = 32;
    localparam int          HISTORY       = 14;
    localparam int          NEAREST       = 2;       // shortest word latency searched

    localparam logic [4:0]  ZQ_TIMEOUT     = 5'b00001;
    localparam logic [4:0]  STROBE_TIMEOUT = 5'b00010;
    localparam logic [4:0]  VREF_TIMEOUT   = 5'b00100;
    localparam logic [4:0]  ALIGN_TIMEOUT  = 5'b01000;
    localparam logic [4:0]  STROBE_STOPPED = 5'b10000;

    typedef enum logic [3:0] {
        IDLE         = 4'd0,
        ZQ           = 4'd1,
        RX_WAIT      = 4'd2,
        COARSE       = 4'd3,
        PICK         = 4'd4,
        FINE         = 4'd5,
        CENTRE       = 4'd6,
        VREF         = 4'd7,
        VREF_PICK    = 4'd8,
        ALIGN_FLUSH  = 4'd9,
        ALIGN_SEARCH = 4'd10,
        EQUALISE     = 4'd11,
        DONE         = 4'd12
    } state_t;

    state_t state;
    assign  phase = state;

    // ------------------------------------------------------------------
    // Sweep codes
    // ------------------------------------------------------------------
    // A sweep holds each code for a guard time and then four checked
    // words. The first code of a coarse or Vref sweep gets the long DAC
    // wait, because either begins just after a jump of Vref.

    logic       issuing;
    logic [6:0] step;
    logic [6:0] steps;
    logic [5:0] hold;
    logic [5:0] guard;
    logic       tag_valid;
    logic       tag_push;
    logic       tag_last;

    always_comb begin
        if (step == '0 && state != FINE) guard = {1'b0, dac_wait_jump};
        else if (state == VREF)          guard = {1'b0, dac_wait_step};
        else                             guard = {1'b0, DL_GUARD};
    end

    assign tag_valid = issuing && hold >= guard;
    assign tag_push  = issuing && hold == guard + 6'(CHECK_WORDS - 1);
    assign tag_last  = tag_push && step == steps - 7'd1;

    // ------------------------------------------------------------------
    // Booking at the checker
    // ------------------------------------------------------------------
    // Each tag reaches the checker rx_latency word clocks after its
    // code was written, together with the words sliced under it.

    logic [2:0]        tag_pipe [15];
    logic [3:0]        latency_tap;
    logic              book_valid;
    logic              book_push;
    logic              book_last;
    logic [LANES-1:0]  pass_acc;
    logic [LANES-1:0]  pass_now;
    logic              data_seen;
    logic              sweep_clear;

    assign latency_tap = (rx_latency == '0) ? 4'd0 : rx_latency - 4'd1;
    assign {book_valid, book_push, book_last} = tag_pipe[latency_tap];
    assign pass_now = pass_acc & ~(book_valid ? word_error : '0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int depth = 0; depth < 15; depth++)
                tag_pipe[depth] <= '0;
            pass_acc <= '1;
        end else begin
            tag_pipe[0] <= {tag_valid, tag_push, tag_last};
            for (int depth = 1; depth < 15; depth++)
                tag_pipe[depth] <= tag_pipe[depth - 1];
            if (book_push || sweep_clear) pass_acc <= '1;
            else           pass_acc <= pass_now;
        end

    // ------------------------------------------------------------------
    // Longest runs
    // ------------------------------------------------------------------

    logic [6:0]       strobe_any_start;
    logic [6:0]       strobe_any_length;
    logic [6:0]       strobe_inside_start;
    logic [6:0]       strobe_inside_length;
    logic [7*LANES-1:0] vref_start_code;
    logic [7*LANES-1:0] vref_length;
    logic [5:0]       fine_pass;

    longest_run #(.WIDTH(7)) strobe_run (
        .clk           (clk),
        .rst_n         (rst_n),
        .clear         (sweep_clear),
        .push          (book_push && state == COARSE),
        .pass          (&pass_now),
        .last          (book_last),
        .any_start     (strobe_any_start),
        .any_length    (strobe_any_length),
        .inside_start  (strobe_inside_start),
        .inside_length (strobe_inside_length)
    );

    for (genvar lane = 0; lane < LANES; lane++) begin : vref_runs
        /* verilator lint_off PINCONNECTEMPTY */
        longest_run #(.WIDTH(7)) vref_run (
            .clk           (clk),
            .rst_n         (rst_n),
            .clear         (sweep_clear),
            .push          (book_push && state == VREF),
            .pass          (pass_now[lane]),
            .last          (book_last),
            .any_start     (vref_start_code[7*lane +: 7]),
            .any_length    (vref_length[7*lane +: 7]),
            .inside_start  (),
            .inside_length ()
        );
        /* verilator lint_on PINCONNECTEMPTY */
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                           fine_pass <= '0;
        else if (book_push && state == FINE)  fine_pass <= {&pass_now, fine_pass[5:1]};

    // ------------------------------------------------------------------
    // Re-centre command
    // ------------------------------------------------------------------
    // The command's coarse sweep takes the run nearest the code it
    // started from, not the longest, because the slip and word delay it
    // keeps belong to that window. A window one UI away is taken instead
    // once the strobe has moved by about half a UI against the data.

    logic       recentre_command;
    logic [6:0] recentre_origin;
    logic       nearest_found;
    logic [4:0] nearest_first;
    logic [4:0] nearest_final;

    nearest_run #(.WIDTH(5), .FRACTION(2)) origin_run (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (sweep_clear),
        .push        (book_push && state == COARSE),
        .pass        (&pass_now),
        .last        (book_last),
        .target      (recentre_origin),
        .found       (nearest_found),
        .first_index (nearest_first),
        .last_index  (nearest_final)
    );

    // ------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------

    logic       coarse_found;
    logic [4:0] coarse_first;
    logic [4:0] coarse_final;
    logic [6:0] fine_base_left;
    logic [6:0] fine_base_right;
    logic [6:0] edge_left;
    logic [6:0] edge_right;
    logic [7:0] edge_sum;

    // A run of one coarse code is no window, because four words can pass
    // one code at a Vref where the eye is closed
    assign coarse_found = strobe_any_length > 7'd1;

    always_comb begin
        if (recentre_command && nearest_found) begin
            coarse_first = nearest_first;
            coarse_final = nearest_final;
        end else if (strobe_inside_length != '0) begin
            coarse_first = strobe_inside_start[4:0];
            coarse_final = 5'(strobe_inside_start + strobe_inside_length - 7'd1);
        end else begin
            coarse_first = strobe_any_start[4:0];
            coarse_final = 5'(strobe_any_start + strobe_any_length - 7'd1);
        end
    end

    assign fine_base_left  = {coarse_first, 2'b00} - 7'd3;
    assign fine_base_right = {coarse_final, 2'b00} + 7'd1;

    // Fine codes below code 0 do not exist, so they count as failing
    always_comb begin
        edge_left = {coarse_first, 2'b00};
        if (coarse_first != '0 && fine_pass[2]) begin
            edge_left = edge_left - 7'd1;
            if (fine_pass[1]) begin
                edge_left = edge_left - 7'd1;
                if (fine_pass[0]) edge_left = edge_left - 7'd1;
            end
        end
        edge_right = {coarse_final, 2'b00};
        if (fine_pass[3]) begin
            edge_right = edge_right + 7'd1;
            if (fine_pass[4]) begin
                edge_right = edge_right + 7'd1;
                if (fine_pass[5]) edge_right = edge_right + 7'd1;
            end
        end
    end

    assign edge_sum = {1'b0, edge_left} + {1'b0, edge_right};

    // ------------------------------------------------------------------
    // Alignment search
    // ------------------------------------------------------------------

    // Four latencies are compared a word clock, two clocks each, so a
    // slip takes eight word clocks. All twelve at once cost 96 comparators.
    localparam int SEARCH_WORDS  = 4;
    localparam int SEARCH_GROUPS = (HISTORY - NEAREST) / SEARCH_WORDS;

    logic [15:0]                 sent [HISTORY];
    logic [1:0]                  search_group;
    logic [15:0]                 search_word [SEARCH_WORDS];
    logic [SEARCH_WORDS-1:0]     match_now   [LANES];
    logic [SEARCH_WORDS-1:0]     match_first [LANES];
    logic [LANES-1:0]            found;
    logic [3:0]                  found_slip  [LANES];
    logic [3:0]                  found_words [LANES];
    logic [3:0]                  slip_trial;
    logic [2:0]                  slip_clock;
    logic [3:0]                  latest_words;
    logic                        delays_fit;

    // Clocks 0 and 1 of a slip let the new slip through, then each group
    // takes a first and a confirming word
    assign search_group = 2'(slip_clock[2:1] - 2'd1);

    always_comb
        for (int index = 0; index < SEARCH_WORDS; index++) begin
            search_word[index] = sent[NEAREST + index];
            for (int group = 1; group < SEARCH_GROUPS; group++)
                if (search_group == 2'(group))
                    search_word[index] = sent[NEAREST + SEARCH_WORDS * group + index];
        end

    always_comb
        for (int lane = 0; lane < LANES; lane++)
            for (int index = 0; index < SEARCH_WORDS; index++)
                match_now[lane][index] = slipped_word[16*lane +: 16] == search_word[index];

    // Latest and earliest match by a tree, because a chain over the eight
    // DQ into the align_timeout flag missed the word clock at the slow
    // corner. LANES must be a power of two.
    always_comb begin
        logic [3:0] latest   [LANES];
        logic [3:0] earliest [LANES];

        for (int lane = 0; lane < LANES; lane++) begin
            latest[lane]   = found_words[lane];
            earliest[lane] = found_words[lane];
        end

        for (int level = 1; level <= $clog2(LANES); level++)
            for (int node = 0; node < (LANES >> level); node++) begin
                latest[node]   = (latest[2*node] > latest[2*node + 1]) ? latest[2*node] : latest[2*node + 1];
                earliest[node] = (earliest[2*node] < earliest[2*node + 1]) ? earliest[2*node]
                                                                           : earliest[2*node + 1];
            end

        latest_words = latest[0];
        delays_fit   = &found && (latest[0] - earliest[0] <= 4'd3);
    end

    // No reset on the sent words and first matches, because the PRBS-15
    // flush refills the history and every first match is written before
    // it is read.
    always_ff @(posedge clk) begin
        sent[0] <= tx_word;
        for (int words = 1; words < HISTORY; words++)
            sent[words] <= sent[words - 1];
        if (state == ALIGN_SEARCH && !slip_clock[0])
            for (int lane = 0; lane < LANES; lane++)
                match_first[lane] <= match_now[lane];
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    logic [10:0] phase_clocks;
    logic [1:0]  attempt;
    logic        recentre;
    logic [5:0]  sweep_vref;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            done            <= 1'b0;
            flags           <= '0;
            training_clocks <= '0;
            zq_start        <= 1'b0;
            dqs_enable      <= 1'b0;
            dl_code         <= '0;
            vref_code       <= {LANES{6'd31}};
            slip            <= '0;
            delay           <= '0;
            align_pattern   <= 1'b0;
            window_left     <= '0;
            window_right    <= '0;
            issuing         <= 1'b0;
            step            <= '0;
            steps           <= '0;
            hold            <= '0;
            sweep_clear     <= 1'b0;
            data_seen       <= 1'b0;
            phase_clocks    <= '0;
            attempt         <= '0;
            recentre        <= 1'b0;
            recentre_command <= 1'b0;
            recentre_origin <= '0;
            sweep_vref      <= 6'd31;
            found           <= '0;
            slip_trial      <= '0;
            slip_clock      <= '0;
            for (int lane = 0; lane < LANES; lane++) begin
                found_slip[lane]  <= '0;
                found_words[lane] <= '0;
            end
        end else begin
            zq_start     <= 1'b0;
            sweep_clear  <= 1'b0;
            phase_clocks <= phase_clocks + 11'd1;

            if (!done && training_clocks != 16'hFFFF)
                training_clocks <= training_clocks + 16'd1;

            // Code steps of a running sweep
            if (issuing) begin
                if (tag_push) begin
                    hold <= '0;
                    if (tag_last) begin
                        issuing <= 1'b0;
                    end else begin
                        step <= step + 7'd1;
                        sweep_code(step + 7'd1);
                    end
                end else begin
                    hold <= hold + 6'd1;
                end
            end

            if (book_valid && (word_zero != '1)) data_seen <= 1'b1;

            if (start) begin
                state           <= ZQ;
                zq_start        <= 1'b1;
                done            <= 1'b0;
                flags           <= '0;
                dqs_enable      <= 1'b0;
                // The first start counts on from the reset release
                if (state != IDLE) training_clocks <= '0;
                issuing         <= 1'b0;
                recentre_command <= 1'b0;
                align_pattern   <= 1'b0;
                slip            <= '0;
                delay           <= '0;
            end else begin
                case (state)
                    IDLE: ;

                    // Pull-up and pull-down codes
                    ZQ: if (!zq_start && !zq_busy) begin
                        flags             <= zq_timeout ? ZQ_TIMEOUT : '0;
                        state             <= RX_WAIT;
                        dqs_enable        <= 1'b1;
                        phase_clocks      <= '0;
                        attempt           <= '0;
                        recentre          <= 1'b0;
                        data_seen         <= 1'b0;
                        sweep_vref        <= vref_start;
                        vref_code         <= {LANES{vref_start}};
                    end

                    // Strobe running and FIFO locked
                    RX_WAIT:
                        if (rx_active) begin
                            start_sweep(COARSE, 7'd32);
                        end else if (phase_clocks >= RX_LIMIT) begin
                            finish(STROBE_STOPPED);
                        end

                    // Every fourth delay code
                    COARSE:
                        if (!rx_active) begin
                            finish(STROBE_STOPPED);
                        end else if (phase_clocks >= STROBE_LIMIT) begin
                            finish(STROBE_TIMEOUT);
                        end else if (book_last) begin
                            state <= PICK;
                        end

                    PICK:
                        if (coarse_found) start_sweep(FINE, 7'd6);
                        else              no_window();

                    // Code by code at both edges
                    FINE:
                        if (!rx_active) begin
                            finish(STROBE_STOPPED);
                        end else if (phase_clocks >= STROBE_LIMIT) begin
                            finish(STROBE_TIMEOUT);
                        end else if (book_last) begin
                            state <= CENTRE;
                        end

                    CENTRE: begin
                        window_left  <= edge_left;
                        window_right <= edge_right;
                        dl_code      <= 7'(edge_sum >> 1);
                        if (recentre_command) end_command();
                        else if (!recentre)   start_sweep(VREF, 7'd64);
                        else                  start_align();
                    end

                    // All 64 Vref codes on every DQ
                    VREF:
                        if (!rx_active) begin
                            finish(STROBE_STOPPED);
                        end else if (phase_clocks >= VREF_LIMIT) begin
                            finish(VREF_TIMEOUT);
                        end else if (book_last) begin
                            state <= VREF_PICK;
                        end

                    VREF_PICK: begin
                        for (int lane = 0; lane < LANES; lane++)
                            if (vref_length[7*lane +: 7] == '0) begin
                                flags                  <= flags | VREF_TIMEOUT;
                                vref_code[6*lane +: 6] <= sweep_vref;
                            end else begin
                                vref_code[6*lane +: 6] <= 6'(({1'b0, vref_start_code[7*lane +: 7]}
                                                            + {1'b0, vref_length[7*lane +: 7]} - 8'd1
                                                            + {1'b0, vref_start_code[7*lane +: 7]}) >> 1);
                            end
                        recentre <= 1'b1;
                        start_sweep(COARSE, 7'd32);
                    end

                    // PRBS-15 through the whole path
                    ALIGN_FLUSH:
                        if (phase_clocks >= 11'(FLUSH_CLOCKS)) begin
                            state      <= ALIGN_SEARCH;
                            slip_trial <= '0;
                            slip_clock <= '0;
                            slip       <= '0;
                        end

                    // Every slip against the sent history
                    ALIGN_SEARCH: begin
                        slip_clock <= slip_clock + 3'd1;
                        if (slip_clock != 3'd1 && slip_clock[0]) begin
                            for (int lane = 0; lane < LANES; lane++)
                                if (!found[lane])
                                    for (int index = SEARCH_WORDS - 1; index >= 0; index--)
                                        if (match_first[lane][index] && match_now[lane][index]) begin
                                            found[lane]       <= 1'b1;
                                            found_slip[lane]  <= slip_trial;
                                            found_words[lane] <= 4'(SEARCH_WORDS) * 4'(search_group)
                                                               + 4'(index);
                                        end
                        end
                        if (slip_clock == 3'd7) begin
                            slip_trial <= slip_trial + 4'd1;
                            slip       <= {LANES{slip_trial + 4'd1}};
                            if (slip_trial == 4'd15) state <= EQUALISE;
                        end
                        if (phase_clocks >= ALIGN_LIMIT) finish(ALIGN_TIMEOUT);
                    end

                    // Common word latency over the byte
                    EQUALISE: begin
                        align_pattern <= 1'b0;
                        for (int lane = 0; lane < LANES; lane++) begin
                            slip[4*lane +: 4]  <= found_slip[lane];
                            delay[2*lane +: 2] <= 2'(latest_words - found_words[lane]);
                        end
                        if (!delays_fit) flags <= flags | ALIGN_TIMEOUT;
                        state <= DONE;
                        done  <= 1'b1;
                    end

                    DONE: if (recentre_start && flags == '0) start_command();

                    default: state <= IDLE;
                endcase
            end
        end

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    task automatic sweep_code(input logic [6:0] index);
        case (state)
            COARSE: dl_code <= {index[4:0], 2'b00};
            FINE: begin
                if (index < 7'd3) dl_code <= (coarse_first == '0) ? 7'd0 : fine_base_left + index;
                else              dl_code <= fine_base_right + index - 7'd3;
            end
            VREF: vref_code <= {LANES{index[5:0]}};
            default: ;
        endcase
    endtask

    task automatic start_sweep(input state_t sweep, input logic [6:0] count);
        state       <= sweep;
        issuing     <= 1'b1;
        step        <= '0;
        steps       <= count;
        hold        <= '0;
        sweep_clear <= sweep != FINE;
        if (sweep == COARSE) begin
            phase_clocks <= '0;
            dl_code      <= '0;
        end
        if (sweep == VREF) begin
            phase_clocks <= '0;
            vref_code    <= '0;
        end
        if (sweep == FINE)
            dl_code <= (coarse_first == '0) ? 7'd0 : fine_base_left;
    endtask

    task automatic no_window();
        if (recentre_command) begin
            finish(STROBE_TIMEOUT);
        end else if (recentre) begin
            flags <= flags | STROBE_TIMEOUT;
            start_align();
        end else if (attempt != 2'd2) begin
            attempt    <= attempt + 2'd1;
            sweep_vref <= next_retry_vref();
            vref_code  <= {LANES{next_retry_vref()}};
            start_sweep(COARSE, 7'd32);
        end else begin
            finish(data_seen ? STROBE_TIMEOUT : STROBE_STOPPED);
        end
    endtask

    function automatic logic [5:0] next_retry_vref();
        if (attempt == 2'd0) return (vref_start > 6'd63 - RETRY_STEP) ? 6'd63 : vref_start + RETRY_STEP;
        return (vref_start < RETRY_STEP) ? 6'd0 : vref_start - RETRY_STEP;
    endfunction

    task automatic start_align();
        state         <= ALIGN_FLUSH;
        phase_clocks  <= '0;
        align_pattern <= 1'b1;
        slip          <= '0;
        delay         <= '0;
        found         <= '0;
    endtask

    // The sweep runs at the trained Vrefs with the slip and word delay
    // left as they are, and the clock count starts again for it
    task automatic start_command();
        recentre_command <= 1'b1;
        recentre_origin  <= dl_code;
        done             <= 1'b0;
        training_clocks  <= '0;
        start_sweep(COARSE, 7'd32);
    endtask

    task automatic end_command();
        recentre_command <= 1'b0;
        state            <= DONE;
        done             <= 1'b1;
    endtask

    task automatic finish(input logic [4:0] flag);
        flags       <= flags | flag;
        issuing     <= 1'b0;
        state       <= DONE;
        done        <= 1'b1;
        if (recentre_command) begin
            recentre_command <= 1'b0;
            dl_code          <= recentre_origin;
        end
    endtask

endmodule
