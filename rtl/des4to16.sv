// ======================================================================
// des4to16.sv : slicer streams to raw words through a FIFO
// ======================================================================

module des4to16 #(
    parameter int LANES = 8
) (
    input  logic                  clk_rx,
    input  logic                  rx_rst_n,      // released on clk_rx
    input  logic [4*LANES-1:0]    rx_bits,

    input  logic                  clk_word,
    input  logic                  rst_n,         // released on clk_word
    output logic [16*LANES-1:0]   raw_word,
    output logic                  rx_active
);

    // ------------------------------------------------------------------
    // Assembly and FIFO write (clk_rx)
    // ------------------------------------------------------------------

    logic [1:0]           count;
    logic [15:0]          write_select;
    logic [16*LANES-1:0]  entry [4];
    logic [1:0]           write_pointer;
    logic [1:0]           write_gray;
    logic [1:0]           next_count;
    logic [1:0]           next_pointer;

    // Each nibble goes straight into its place in the entry being filled.
    // The read stays two entries behind, so it never meets a part-filled
    // entry. No reset on the entries, because the read pointer locks only
    // after three entries are written and then trails the writes.
    always_ff @(posedge clk_rx)
        for (int index = 0; index < 4; index++)
            for (int nibble = 0; nibble < 4; nibble++)
                if (write_select[4*index + nibble])
                    for (int lane = 0; lane < LANES; lane++)
                        entry[index][16*lane + 4*nibble +: 4] <= rx_bits[4*lane +: 4];

    // The select of every entry nibble is a flip-flop loaded a clock
    // ahead, because one decoded select of a whole entry drove 128
    // enables and missed the 2 GHz cycle at ss.
    assign next_count   = count + 2'd1;
    assign next_pointer = (count == 2'd3) ? write_pointer + 2'd1 : write_pointer;

    always_ff @(posedge clk_rx or negedge rx_rst_n)
        if (!rx_rst_n) begin
            count         <= '0;
            write_select  <= 16'd1;
            write_pointer <= '0;
            write_gray    <= '0;
        end else begin
            count        <= next_count;
            write_select <= 16'd1 << {next_pointer, next_count};
            if (count == 2'd3) begin
                write_pointer <= next_pointer;
                write_gray    <= next_pointer ^ (next_pointer >> 1);
            end
        end

    // ------------------------------------------------------------------
    // Pointer synchroniser (clk_word)
    // ------------------------------------------------------------------

    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] write_seen;
    logic [1:0] write_seen_last;

    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) begin
            gray_meta       <= '0;
            gray_sync       <= '0;
            write_seen_last <= '0;
        end else begin
            gray_meta       <= write_gray;
            gray_sync       <= gray_meta;
            write_seen_last <= write_seen;
        end

    assign write_seen = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};

    // ------------------------------------------------------------------
    // Read two entries behind
    // ------------------------------------------------------------------
    // The synchronised pointer is two word clocks old, so reading the
    // entry it points to reads the word written between one and two
    // word clocks earlier at any RX phase. The read pointer is set once
    // and then steps every word clock, because a pointer that followed
    // the synchroniser would slip a word whenever the strobe sweep moved
    // the write across the sampling edge.

    logic       locked;
    logic [1:0] changes;
    logic [2:0] idle;
    logic [1:0] read_pointer;
    logic       moved;

    assign moved = write_seen != write_seen_last;

    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) begin
            locked       <= 1'b0;
            changes      <= '0;
            idle         <= '1;
            read_pointer <= '0;
        end else begin
            idle <= moved ? 3'd0 : (idle == 3'd7 ? idle : idle + 3'd1);

            if (!moved && idle == 3'd7) begin
                locked  <= 1'b0;
                changes <= '0;
            end else if (!locked && moved) begin
                changes <= changes + 2'd1;
                if (changes == 2'd2) locked <= 1'b1;
            end

            if (!locked) read_pointer <= write_seen + 2'd1;
            else         read_pointer <= read_pointer + 2'd1;
        end

    // No reset, because the word is cleared on every clock before the lock
    always_ff @(posedge clk_word)
        raw_word <= locked ? entry[read_pointer] : '0;

    assign rx_active = locked;

endmodule
