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
    // it, which reach the slicers up to 4.7 ns later on the 12 dB
    // channel. The guard of 5 word clocks covers 5.4 ns before the first
    // booked decision.
    //
    // Four words show each slicer only 16 of the 127 bits of PRBS-7, so
    // they pass codes at the ragged edge of a window. The fine steps at
    // the edges are checked over 32 words, in which every slicer meets
    // the whole period.
    localparam int          CHECK_WORDS   = 4;
    localparam int          FINE_WORDS    = 32;
    localparam logic [4:0]  DL_GUARD      = 5'd5;
    //
    // Time-outs cover DAC_WAIT up to 31 and 13, RX_LATENCY up to 15 and
    // a slew over the whole line. With ZQ's 256 a step they sum to 4,040
    // word clocks over the longest sequence, which has four coarse and
    // two fine strobe sweeps.
    localparam logic [10:0] RX_LIMIT      = 11'd64;
    localparam logic [10:0] COARSE_LIMIT  = 11'd352;
    localparam logic [10:0] FINE_LIMIT    = 11'd336;
    localparam logic [10:0] VREF_LIMIT    = 11'd1184;
    localparam logic [10:0] ALIGN_LIMIT   = 11'd200;
    localparam logic [5:0]  RETRY_STEP    = 6'd6;
    localparam int          FLUSH_CLOCKS  = 32;
    localparam int          FRAME_SETTLE  = 24;
    localparam int          FRAME_CLOCKS  = 16;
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
        DONE         = 4'd12,
        VREF_FINE    = 4'd13,
        FRAME        = 4'd14
    } state_t;

    state_t state;
    assign  phase = state;

    // ------------------------------------------------------------------
    // Sweep codes
    // ------------------------------------------------------------------
    // A sweep holds each code for a guard time and then its checked
    // words. The first code of a coarse or Vref sweep gets the long DAC
    // wait, because either begins just after a jump of Vref, and so do
    // both sides of the Vref fine sweep.

    logic       issuing;
    logic [6:0] step;
    logic [6:0] steps;
    logic [5:0] hold;
    logic [5:0] guard;
    logic       tag_valid;
    logic       tag_push;
    logic       tag_last;
    logic       fine_step;
    logic [5:0] check_words;

    assign fine_step = state == FINE || state == VREF_FINE;

    always_comb begin
        if (state == VREF_FINE)
            guard = (step == 7'd0 || step == 7'd8) ? {1'b0, dac_wait_jump} : {1'b0, dac_wait_step};
        else if (step == '0 && state != FINE)
            guard = (dac_wait_jump > DL_GUARD) ? {1'b0, dac_wait_jump} : {1'b0, DL_GUARD};
        else if (state == VREF)
            guard = {1'b0, dac_wait_step} + {2'b0, dac_wait_step[4:1]};
        else
            guard = {1'b0, DL_GUARD};
    end

    assign check_words = fine_step ? 6'(FINE_WORDS) : 6'(CHECK_WORDS);
    assign tag_valid = issuing && hold >= guard;
    assign tag_push  = issuing && hold == guard + check_words - 6'd1;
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
    logic [7:0]       fine_pass;
    logic [15:0]      vref_fine_pass [LANES];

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
        if (!rst_n) begin
            fine_pass <= '0;
            for (int lane = 0; lane < LANES; lane++)
                vref_fine_pass[lane] <= '0;
        end else if (book_push) begin
            if (state == FINE) fine_pass <= {&pass_now, fine_pass[7:1]};
            if (state == VREF_FINE)
                for (int lane = 0; lane < LANES; lane++)
                    vref_fine_pass[lane] <= {pass_now[lane], vref_fine_pass[lane][15:1]};
        end

    // ------------------------------------------------------------------
    // Re-centre command
    // ------------------------------------------------------------------
    // The command's coarse sweep takes the run nearest the code it
    // started from, not the longest, because the slip and word delay it
    // keeps belong to that window. A window one UI away is taken instead
    // once the strobe has moved by about half a UI against the data, and
    // also when the old window is cut by a range end, because only whole
    // runs count.

    logic       recentre_command;
    logic [6:0] recentre_origin;
    logic [6:0] dl_target;
    logic [6:0] command_code;
    logic       mirrored;
    logic [6:0] mirror_code;

    // The window a strobe left after moving d past half a UI lies as far
    // beyond the old code as the one taken lies before it, less 2d - UI,
    // so the run nearest the mirrored code is the old window up to about
    // three quarters of a UI of movement
    always_comb begin
        logic [8:0] twice;

        twice = {2'b00, command_code} + {2'b00, command_code};
        if (twice < {2'b00, dl_target})               mirror_code = '0;
        else if (twice - {2'b00, dl_target} > 9'd127) mirror_code = 7'd127;
        else                                          mirror_code = 7'(twice - {2'b00, dl_target});
    end
    logic       nearest_found;
    logic [4:0] nearest_first;
    logic [4:0] nearest_final;

    nearest_run #(.WIDTH(5), .FRACTION(2)) origin_run (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (sweep_clear),
        .push        (book_push && state == COARSE),
        .pass        (&pass_now),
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
    logic [6:0] edge_left;
    logic [6:0] edge_right;
    logic [7:0] edge_sum;

    // A run of one coarse code is no window, because four words can pass
    // one code at a Vref where the eye is closed
    assign coarse_found = recentre_command ? nearest_found : strobe_any_length > 7'd1;

    always_comb begin
        if (recentre_command) begin
            coarse_first = nearest_first;
            coarse_final = nearest_final;
        end else if (strobe_inside_length > 7'd1) begin
            coarse_first = strobe_inside_start[4:0];
            coarse_final = 5'(strobe_inside_start + strobe_inside_length - 7'd1);
        end else begin
            coarse_first = strobe_any_start[4:0];
            coarse_final = 5'(strobe_any_start + strobe_any_length - 7'd1);
        end
    end

    // The fine steps check the codes first-3 to first, then final to
    // final+3, of a coarse run. A coarse end that fails its long check
    // moves that edge one code inside it. Codes below 0 do not exist, so
    // a run from code 0 keeps its left edge.
    function automatic logic [6:0] fine_code(input logic [6:0] first, input logic [6:0] final_code,
                                             input logic [6:0] index);
        if (index < 7'd4) return (first == '0) ? 7'd0 : first - 7'd3 + index;
        return final_code + index - 7'd4;
    endfunction

    function automatic logic [6:0] fine_left(input logic [6:0] first, input logic [3:0] passes);
        if (!passes[3])  return first + 7'd1;
        if (first == '0) return first;
        if (!passes[2])  return first;
        if (!passes[1])  return first - 7'd1;
        if (!passes[0])  return first - 7'd2;
        return first - 7'd3;
    endfunction

    function automatic logic [6:0] fine_right(input logic [6:0] final_code, input logic [3:0] passes);
        if (!passes[0]) return (final_code == '0) ? 7'd0 : final_code - 7'd1;
        if (!passes[1]) return final_code;
        if (!passes[2]) return final_code + 7'd1;
        if (!passes[3]) return final_code + 7'd2;
        return final_code + 7'd3;
    endfunction

    assign edge_left  = fine_left({coarse_first, 2'b00}, fine_pass[3:0]);
    assign edge_right = fine_right({coarse_final, 2'b00}, fine_pass[7:4]);
    assign edge_sum   = {1'b0, edge_left} + {1'b0, edge_right};

    // Vref runs of every fourth code, then each DQ's own fine codes. Four
    // words pass Vref codes up to five codes outside the long check's
    // window, so each end of the coarse run is walked over eight codes,
    // from 3 outside to 4 inside, and the edge is the first code to pass
    // from outside. A walk with no pass puts the edge one code past it.
    logic [5:0] sweep_vref;
    logic [6:0] vref_first  [LANES];
    logic [6:0] vref_final  [LANES];
    logic [5:0] vref_centre [LANES];

    function automatic logic [6:0] vref_walk(input logic [6:0] first, input logic [6:0] final_code,
                                             input logic [6:0] index);
        logic [7:0] code;

        if (index < 7'd8) code = {1'b0, first} + 8'(index) - 8'd3;
        else              code = {1'b0, final_code} + 8'(index) - 8'd12;
        if (code[7])           return '0;
        if (code > 8'd63)      return 7'd63;
        return code[6:0];
    endfunction

    // A DQ with no coarse run holds the start code through the walk
    function automatic logic [5:0] walk_code(input int lane, input logic [6:0] index);
        if (vref_length[7*lane +: 7] == '0) return sweep_vref;
        return 6'(vref_walk(vref_first[lane], vref_final[lane], index));
    endfunction

    always_comb
        for (int lane = 0; lane < LANES; lane++) begin
            logic [6:0] left;
            logic [6:0] right;
            logic [7:0] sum;

            vref_first[lane] = {vref_start_code[7*lane +: 5], 2'b00};
            vref_final[lane] = {5'(vref_start_code[7*lane +: 7] + vref_length[7*lane +: 7] - 7'd1), 2'b00};

            left = vref_first[lane] + 7'd5;
            for (int index = 7; index >= 0; index--)
                if (vref_fine_pass[lane][index]) left = vref_walk(vref_first[lane], vref_final[lane], 7'(index));
            right = (vref_final[lane] > 7'd5) ? vref_final[lane] - 7'd5 : 7'd0;
            for (int index = 8; index < 16; index++)
                if (vref_fine_pass[lane][index]) right = vref_walk(vref_first[lane], vref_final[lane], 7'(index));

            sum = {1'b0, left} + {1'b0, right};
            vref_centre[lane] = (sum > 8'd126) ? 6'd63 : 6'(sum >> 1);
        end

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
    logic [3:0]                  common_words;
    logic [3:0]                  equal_words;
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

        // The command aligns again at the common latency of training, so
        // the delivered words keep their place
        latest_words = latest[0];
        equal_words  = recentre_command ? common_words : latest[0];
        delays_fit   = &found && latest[0] <= equal_words && (equal_words - earliest[0] <= 4'd3);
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
    logic        framed;
    logic        vref_walked;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            done            <= 1'b0;
            flags           <= '0;
            training_clocks <= '0;
            zq_start        <= 1'b0;
            dqs_enable      <= 1'b0;
            dl_code         <= '0;
            dl_target       <= '0;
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
            framed          <= 1'b0;
            vref_walked     <= 1'b0;
            recentre_command <= 1'b0;
            recentre_origin <= '0;
            command_code    <= '0;
            mirrored        <= 1'b0;
            sweep_vref      <= 6'd31;
            found           <= '0;
            slip_trial      <= '0;
            slip_clock      <= '0;
            common_words    <= '0;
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

            if (dl_code != dl_target) dl_code <= slew(dl_code, dl_target);

            // Code steps of a running sweep, held while the code slews
            if (issuing) begin
                if (tag_push) begin
                    hold <= '0;
                    if (tag_last) begin
                        issuing <= 1'b0;
                    end else begin
                        step <= step + 7'd1;
                        sweep_code(step + 7'd1);
                    end
                end else if (dl_code == dl_target) begin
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
                        end else if (phase_clocks >= COARSE_LIMIT) begin
                            finish(STROBE_TIMEOUT);
                        end else if (book_last) begin
                            state <= PICK;
                        end

                    PICK:
                        if (coarse_found) start_sweep(FINE, 7'd8);
                        else              no_window();

                    // Code by code at both edges
                    FINE:
                        if (!rx_active) begin
                            finish(STROBE_STOPPED);
                        end else if (phase_clocks >= FINE_LIMIT) begin
                            finish(STROBE_TIMEOUT);
                        end else if (book_last) begin
                            state <= CENTRE;
                        end

                    CENTRE: begin
                        window_left  <= edge_left;
                        window_right <= edge_right;
                        set_code(7'(edge_sum >> 1));
                        if (recentre_command) start_frame();
                        else if (!recentre)   start_sweep(VREF, 7'd16);
                        else                  start_align();
                    end

                    // Every fourth Vref code on every DQ, then each DQ's
                    // walk of eight codes at both ends of its longest run
                    VREF, VREF_FINE:
                        if (!rx_active) begin
                            finish(STROBE_STOPPED);
                        end else if (phase_clocks >= VREF_LIMIT) begin
                            finish(VREF_TIMEOUT);
                        end else if (book_last) begin
                            state <= VREF_PICK;
                        end

                    // The runs take the last coarse code a clock after it
                    VREF_PICK: if (!vref_walked) begin
                        vref_walked <= 1'b1;
                        start_sweep(VREF_FINE, 7'd16);
                    end else begin
                        for (int lane = 0; lane < LANES; lane++)
                            if (vref_length[7*lane +: 7] == '0) begin
                                flags                  <= flags | VREF_TIMEOUT;
                                vref_code[6*lane +: 6] <= sweep_vref;
                            end else begin
                                vref_code[6*lane +: 6] <= vref_centre[lane];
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

                    // Each DQ's word against the sent word at its own
                    // latency, four times, by the search's comparators.
                    // A strobe moved by more than half a UI since the
                    // alignment leaves the command in the window one UI
                    // away, so a miss sends it back about the mirrored
                    // code, and a second miss to a new alignment.
                    FRAME:
                        if (!rx_active) begin
                            finish(STROBE_STOPPED);
                        end else if (phase_clocks >= 11'(FRAME_SETTLE + FRAME_CLOCKS)) begin
                            if (framed)         end_command();
                            else if (!mirrored) start_mirror();
                            else                start_align();
                        end else if (phase_clocks >= 11'(FRAME_SETTLE)) begin
                            slip_clock <= slip_clock + 3'd1;
                            for (int lane = 0; lane < LANES; lane++)
                                if (found_words[lane][3:2] == search_group &&
                                    !match_now[lane][found_words[lane][1:0]])
                                    framed <= 1'b0;
                        end

                    // Common word latency over the byte
                    EQUALISE: begin
                        recentre_command <= 1'b0;
                        align_pattern    <= 1'b0;
                        for (int lane = 0; lane < LANES; lane++) begin
                            slip[4*lane +: 4]  <= found_slip[lane];
                            delay[2*lane +: 2] <= 2'(equal_words - found_words[lane]);
                        end
                        if (!delays_fit) flags <= flags | ALIGN_TIMEOUT;
                        if (!recentre_command) common_words <= latest_words;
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

    // The delay code moves by at most 8 codes (about 30 ps) a word clock.
    // A jump of more than a UI makes the line's output skip strobe edges,
    // which moves the divider and the FIFO's nibble count, so every word
    // would be framed afresh.
    localparam logic [6:0] SLEW_CODES = 7'd8;

    function automatic logic [6:0] slew(input logic [6:0] from, input logic [6:0] to);
        if ({1'b0, to} > {1'b0, from} + {1'b0, SLEW_CODES}) return from + SLEW_CODES;
        if ({1'b0, from} > {1'b0, to} + {1'b0, SLEW_CODES}) return from - SLEW_CODES;
        return to;
    endfunction

    task automatic set_code(input logic [6:0] code);
        dl_target <= code;
        dl_code   <= slew(dl_code, code);
    endtask

    task automatic sweep_code(input logic [6:0] index);
        case (state)
            COARSE: set_code({index[4:0], 2'b00});
            FINE: begin
                set_code(fine_code({coarse_first, 2'b00}, {coarse_final, 2'b00}, index));
            end
            VREF: vref_code <= {LANES{index[3:0], 2'b00}};
            VREF_FINE:
                for (int lane = 0; lane < LANES; lane++)
                    vref_code[6*lane +: 6] <= walk_code(lane, index);
            default: ;
        endcase
    endtask

    task automatic start_sweep(input state_t sweep, input logic [6:0] count);
        state       <= sweep;
        issuing     <= 1'b1;
        step        <= '0;
        steps       <= count;
        hold        <= '0;
        sweep_clear <= sweep != FINE && sweep != VREF_FINE;
        if (sweep == COARSE) begin
            phase_clocks <= '0;
            set_code('0);
        end
        if (sweep == VREF) begin
            vref_walked  <= 1'b0;
            phase_clocks <= '0;
            vref_code    <= '0;
        end
        if (sweep == FINE) begin
            phase_clocks <= '0;
            set_code(fine_code({coarse_first, 2'b00}, {coarse_final, 2'b00}, 7'd0));
        end
        if (sweep == VREF_FINE)
            for (int lane = 0; lane < LANES; lane++)
                vref_code[6*lane +: 6] <= walk_code(lane, 7'd0);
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
        recentre_origin  <= dl_target;
        command_code     <= dl_target;
        mirrored         <= 1'b0;
        done             <= 1'b0;
        training_clocks  <= '0;
        start_sweep(COARSE, 7'd32);
    endtask

    task automatic start_frame();
        state        <= FRAME;
        phase_clocks <= '0;
        slip_clock   <= '0;
        framed       <= 1'b1;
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
            set_code(command_code);
        end
    endtask

    // A second sweep for the run nearest the mirrored code, whose framing
    // is checked in turn before the words are aligned again
    task automatic start_mirror();
        mirrored        <= 1'b1;
        recentre_origin <= mirror_code;
        start_sweep(COARSE, 7'd32);
    endtask

endmodule
