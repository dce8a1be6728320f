// ======================================================================
// serdes_tb.sv : ser16to4 and des4to16 round trip over clock phases
// ======================================================================

`timescale 1ps/1ps

module serdes_tb;

    localparam int UI    = 125;
    localparam int WORDS = 400;
    localparam int SIZE  = 16 * WORDS + 64;

    int  tx_phase  = 0;          // clk_tx against clk_word
    int  rx_start  = 0;          // first clk_rx edge
    int  sweep     = 0;          // RX phase moved 3.8 UI up and back
    int  jump      = 0;          // RX phase jumps back by 496 ps
    int  failures  = 0;

    logic        clk_word = 0, clk_tx = 0, clk_rx = 0, rst_n = 1;
    logic        tx_rst_n, rx_rst_n, word_rst_n;
    logic [15:0] word = 0;
    logic        toggle = 0;
    logic [3:0]  tx_bits;
    logic [3:0]  rx_bits = 0;
    logic [15:0] raw_word;
    logic        rx_active;

    reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(word_rst_n));
    reset_sync tx_reset   (.clk(clk_tx),   .rst_n(rst_n), .rst_sync_n(tx_rst_n));
    reset_sync rx_reset   (.clk(clk_rx),   .rst_n(rst_n), .rst_sync_n(rx_rst_n));

    ser16to4 #(.LANES(1)) serialiser (
        .clk_tx (clk_tx), .rst_n (tx_rst_n), .word (word), .word_toggle (toggle), .tx_bits (tx_bits)
    );

    des4to16 #(.LANES(1)) deserialiser (
        .clk_rx (clk_rx), .rx_rst_n (rx_rst_n), .rx_bits (rx_bits),
        .clk_word (clk_word), .rst_n (word_rst_n), .raw_word (raw_word), .rx_active (rx_active)
    );

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------

    int rx_shift = 0;

    always #1000 clk_word = !clk_word;

    // Settings are read here, as the clocks start at time zero
    initial begin
        if ($value$plusargs("tx_phase=%d", tx_phase)) ;
        if ($value$plusargs("rx_start=%d", rx_start)) ;
        if ($value$plusargs("sweep=%d", sweep)) ;
        if ($value$plusargs("jump=%d", jump)) ;
        #(tx_phase);
        forever begin
            clk_tx = 1; #250;
            clk_tx = 0; #250;
        end
    end

    longint rx_next, rx_edge;
    initial begin
        #0;
        rx_next = 3300 + rx_start;
        forever begin
            rx_edge = rx_next + rx_shift;
            if (rx_edge <= $time) rx_edge = $time + 1;
            #(rx_edge - $time);
            clk_rx = 1; #100;
            clk_rx = 0;
            rx_next = rx_next + 500;
        end
    end

    // ------------------------------------------------------------------
    // Streams
    // ------------------------------------------------------------------

    bit [SIZE-1:0] sent, launched, captured, received;
    int sent_count = 0, launched_count = 0, captured_count = 0, received_count = 0;
    localparam int LINE = 1 << 16;
    bit line [LINE];

    always @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) begin
            word   <= 0;
            toggle <= 0;
        end else begin
            word   <= $urandom;
            toggle <= !toggle;
        end

    always @(posedge clk_word) begin
        #1;
        if (word_rst_n)
            for (int k = 0; k < 16; k++)
                if (sent_count < SIZE) sent[sent_count++] = word[k];
        if (rx_active)
            for (int k = 0; k < 16; k++)
                if (received_count < SIZE) received[received_count++] = raw_word[k];
    end

    // Bit k of a nibble is launched k UI after its clk_tx edge. The
    // launched stream is kept from the first word load on.
    bit loaded = 0;
    always @(posedge clk_tx) begin
        if (serialiser.locked && serialiser.count == 2'd3) loaded = 1;
        #1;
        for (int k = 0; k < 4; k++) begin
            line[(($time - 1 - tx_phase) / UI + k) % LINE] = tx_bits[k];
            if (loaded && launched_count < SIZE) launched[launched_count++] = tx_bits[k];
        end
    end

    // Slicer s samples the middle of a bit a few UI back
    always @(posedge clk_rx) begin
        logic [3:0] nibble;
        for (int s = 0; s < 4; s++) begin
            longint index;
            index = ($time - tx_phase - 8 * UI + s * UI + UI / 2) / UI;
            nibble[s] = index < 0 ? 1'b0 : line[index % LINE];
        end
        rx_bits <= nibble;
        if (rx_rst_n)
            for (int s = 0; s < 4; s++)
                if (captured_count < SIZE) captured[captured_count++] = nibble[s];
    end

    // ------------------------------------------------------------------
    // FIFO timing
    // ------------------------------------------------------------------
    // Zero-delay simulation reads a just-written entry without complaint,
    // so the age of every entry at its read is checked here. It must
    // stay half a word clear of the write and of the next overwrite.

    localparam longint MARGIN = 1000;

    longint written [4];
    longint age, age_low = 1 << 30, age_high = 0;

    always @(posedge clk_rx)
        if (rx_rst_n && deserialiser.count == 2'd3)
            written[deserialiser.write_pointer] = $time;

    always @(posedge clk_word)
        if (deserialiser.locked && received_count > 64) begin
            age = $time - written[deserialiser.read_pointer];
            if (age < age_low)  age_low  = age;
            if (age > age_high) age_high = age;
        end

    // ------------------------------------------------------------------
    // Compare
    // ------------------------------------------------------------------
    // The later stream must be one contiguous copy of the earlier one.

    bit [SIZE-1:0] early, late;
    int early_count, late_count;

    function automatic int copy_errors(input int skip, input string name);
        int offset, errors, compared;
        offset = -1;
        for (int trial = 0; trial < 600 && offset < 0; trial++) begin
            bit same;
            same = 1;
            for (int i = skip; i < skip + 96; i++)
                if (i + trial >= early_count || late[i] != early[i + trial]) same = 0;
            if (same) offset = trial;
        end
        if (offset < 0) begin
            $display("FAIL %s: no common stretch", name);
            return 1;
        end
        errors = 0;
        compared = 0;
        for (int i = skip; i < late_count && i + offset < early_count; i++) begin
            compared++;
            if (late[i] != early[i + offset]) errors++;
        end
        $display("%s: offset %0d bits, %0d compared, %0d wrong", name, offset, compared, errors);
        if (compared < 16 * 300) begin
            $display("FAIL %s: only %0d bits compared", name, compared);
            errors++;
        end
        return errors;
    endfunction

    initial begin
        int errors;

        // The RX clock is still stopped, so reset needs an edge of its own
        #1    rst_n = 0;
        #3299 rst_n = 1;

        if (sweep) begin
            repeat (20) @(posedge clk_word);
            for (int step = 0; step < 119; step++) begin
                repeat (1) @(posedge clk_word);
                rx_shift += 4;
            end
            for (int step = 0; step < 119; step++) begin
                repeat (1) @(posedge clk_word);
                rx_shift -= 4;
            end
        end
        if (jump) begin
            repeat (40) @(posedge clk_word);
            rx_shift = 496;
            repeat (40) @(posedge clk_word);
            rx_shift = 0;
            repeat (40) @(posedge clk_word);
            rx_shift = 496;
        end

        wait (received_count >= 16 * (WORDS - 30));

        // Words reach the line whole and in order
        early = sent;     early_count = sent_count;
        late  = launched; late_count  = launched_count;
        errors = copy_errors(64, "serialiser");

        // No word lost or repeated in the FIFO
        early = captured; early_count = captured_count;
        late  = received; late_count  = received_count;
        errors += copy_errors(64, "deserialiser");

        // Round trip, with the RX clock held still
        if (!sweep && !jump) begin
            early = sent;     early_count = sent_count;
            late  = received; late_count  = received_count;
            errors += copy_errors(64, "round trip");
        end
        failures += errors != 0;

        $display("entry age at read: %0d to %0d ps", age_low, age_high);
        if (age_low < MARGIN || age_high > 8000 - MARGIN) begin
            $display("FAIL entry read too close to its write or overwrite");
            failures++;
        end

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "serdes bench failed");
        $finish;
    end

endmodule
