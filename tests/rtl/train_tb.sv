// ======================================================================
// train_tb.sv : training through a behavioural loopback
// ======================================================================

`timescale 1ps/1ps

module train_tb;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------

    localparam int UI        = 125;
    localparam int BITS      = 1 << 16;

    int  rx_phase     = 0;          // clk_rx edge at delay code 0
    int  flight       = 2500;
    int  delay_step   = 4;          // ps a delay code
    real edge_closure = 0.2;        // UI either side of a bit edge
    int  vref_low  [8] = '{14, 12, 16, 14, 15, 13, 14, 18};
    int  vref_high [8] = '{48, 46, 50, 47, 49, 45, 48, 52};
    real dac_tau      = 0.0;        // ps, 0 for an instant DAC
    real zq_offset    = 0.0;
    int  zq_missing   = 0;
    int  stopped      = 0;
    int  max_clocks   = 4200;

    // ------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------

    logic        clk_word = 0, clk_tx = 0, clk_rx = 0, rst_n = 0;
    logic        reg_write = 0;
    logic [5:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0, reg_rdata;
    logic [31:0] tx_bits, rx_bits = 0;
    logic        dqs_enable;
    logic [5:0]  pu_code, pd_code;
    logic [1:0]  dm_code;
    logic [6:0]  dl_code;
    logic [47:0] vref_code;
    logic        zq_step, zq_swap, zq_strobe, zq_decision = 0;
    logic        train_done;
    logic [4:0]  train_flags;

    huadq_logic dut (.*);

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------

    always #1000 clk_word = !clk_word;
    always #250  clk_tx   = !clk_tx;

    // The RX clock follows the delay code, as the strobe does. A large
    // step down in delay gives one short period here.
    longint rx_next = 0;
    longint rx_edge;
    initial begin
        forever begin
            rx_next = rx_next + 500;
            rx_edge = rx_next + rx_phase + delay_step * dl_code;
            if (rx_edge <= $time) rx_edge = $time + 1;
            #(rx_edge - $time);
            if (!stopped) clk_rx = 1;
            #125 clk_rx = 0;
        end
    end

    // ------------------------------------------------------------------
    // Line
    // ------------------------------------------------------------------

    logic [7:0] line [BITS];

    always @(posedge clk_tx) begin
        int first;
        first = ($time / UI);
        #1;
        for (int k = 0; k < 4; k++)
            for (int dq = 0; dq < 8; dq++)
                line[(first + k) % BITS][dq] = tx_bits[4*dq + k];
    end

    // Vref DAC level in codes, settling with its time constant
    real vref_level [8];
    initial begin
        #1;
        forever begin
            for (int dq = 0; dq < 8; dq++)
                if (dac_tau == 0.0) vref_level[dq] = vref_code[6*dq +: 6];
                else vref_level[dq] += (real'(vref_code[6*dq +: 6]) - vref_level[dq]) * (1.0 - $exp(-50.0 / dac_tau));
            #50;
        end
    end

    function automatic logic sample(input int dq, input time instant);
        real position;
        int  index;
        real fraction;
        if (vref_level[dq] < vref_low[dq] - 0.5)  return 1'b1;
        if (vref_level[dq] > vref_high[dq] + 0.5) return 1'b0;
        position = real'(instant - flight) / UI;
        index    = $floor(position);
        fraction = position - index;
        if (index < 0) return 1'b0;
        if (fraction < edge_closure || fraction > 1.0 - edge_closure)
            return !line[index % BITS][dq];
        return line[index % BITS][dq];
    endfunction

    always @(posedge clk_rx)
        for (int dq = 0; dq < 8; dq++)
            for (int s = 0; s < 4; s++)
                rx_bits[4*dq + s] <= sample(dq, $time - 6 * UI + s * UI);

    // ------------------------------------------------------------------
    // ZQ comparator
    // ------------------------------------------------------------------

    real node;
    always @(posedge clk_word)
        if (zq_strobe) begin
            if (zq_step == 0) node = zq_missing ? 0.7 : 0.35 + (int'(pu_code) - 29) * 0.0061 + 0.003;
            else              node = 0.35 - (int'(pd_code) - 35) * 0.0058 - 0.002;
            if (!zq_swap) zq_decision <= (node - 0.35 + zq_offset) > 0;
            else          zq_decision <= (0.35 - node + zq_offset) > 0;
        end

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    int clocks;
    int failures = 0;
    int expect_flags = 0;
    int vref_shift = 0;
    int dac_wait = -1;
    int latency;
    real centre;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    initial begin
        if ($value$plusargs("rx_phase=%d", rx_phase)) ;
        if ($value$plusargs("flight=%d", flight)) ;
        if ($value$plusargs("zq_offset=%f", zq_offset)) ;
        if ($value$plusargs("zq_missing=%d", zq_missing)) ;
        if ($value$plusargs("stopped=%d", stopped)) ;
        if ($value$plusargs("vref_shift=%d", vref_shift)) ;
        if ($value$plusargs("dac_tau=%f", dac_tau)) ;
        if ($value$plusargs("delay_step=%d", delay_step)) ;
        if ($value$plusargs("dac_wait=%h", dac_wait)) ;
        if ($value$plusargs("expect_flags=%d", expect_flags)) ;
        for (int dq = 0; dq < 8; dq++) begin
            vref_low[dq]  += vref_shift;
            vref_high[dq] += vref_shift;
        end
        for (int n = 0; n < BITS; n++) line[n] = 0;

        repeat (4) @(posedge clk_word);
        #300 rst_n = 1;

        // A changed DAC wait restarts training with it
        if (dac_wait >= 0) begin
            repeat (4) @(negedge clk_word);
            reg_write = 1; reg_addr = 6'h12; reg_wdata = dac_wait;
            @(negedge clk_word);
            reg_addr = 6'h00; reg_wdata = 16'h0001;
            @(negedge clk_word);
            reg_write = 0;
        end

        clocks = 0;
        while (!train_done && clocks < max_clocks) begin
            @(posedge clk_word);
            clocks++;
        end
        $display("training_clocks = %0d", dut.training_clocks);
        $display("train_flags = %0d", train_flags);
        $display("pu_code = %0d pd_code = %0d dl_code = %0d window = %0d..%0d",
                 pu_code, pd_code, dl_code, dut.window_left, dut.window_right);
        check(train_done, "training did not finish");
        check(dut.training_clocks <= 4096, "training took more than 4096 word clocks");
        check(train_flags == expect_flags, "unexpected flags");

        if (expect_flags == 0) begin
            // Delay at the centre of a bit, within 0.1 UI
            centre = real'(((rx_phase + delay_step * int'(dl_code) - flight) % UI + UI) % UI) / UI;
            $display("sampling point = %.2f UI into the bit", centre);
            check(centre >= 0.4 && centre <= 0.6, "delay code off the window centre");

            // Vref exactly where an instant DAC puts it, the lower middle
            // code of each DQ's passing codes
            for (int dq = 0; dq < 8; dq++) begin
                int low, high;
                low  = vref_low[dq] < 0 ? 0 : vref_low[dq];
                high = vref_high[dq] > 63 ? 63 : vref_high[dq];
                $display("dq%0d vref_code = %0d slip = %0d delay = %0d", dq, vref_code[6*dq +: 6],
                         dut.slip[4*dq +: 4], dut.delay[2*dq +: 2]);
                check(vref_code[6*dq +: 6] == low + (high - low) / 2,
                      $sformatf("dq%0d vref off centre, expected %0d", dq, low + (high - low) / 2));
            end

            // Every DQ returns the same sent word
            repeat (64) @(posedge clk_word);
            latency = -1;
            for (int j = 0; j < 14; j++)
                if (dut.aligned_word[15:0] == dut.sequencer.sent[j]) latency = j;
            check(latency >= 0, "aligned word not found in the sent history");
            for (int n = 0; n < 8; n++) begin
                @(posedge clk_word);
                #1;
                for (int dq = 0; dq < 8; dq++)
                    check(latency >= 0 && dut.aligned_word[16*dq +: 16] == dut.sequencer.sent[latency],
                          $sformatf("dq%0d aligned word differs from the sent word", dq));
            end
            for (int dq = 0; dq < 8; dq++)
                check(dut.registers.errors[dq] == 0, $sformatf("dq%0d errors after training", dq));
        end

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "training bench failed");
        $finish;
    end

endmodule
