// ======================================================================
// huadq_logic.sv : word-clock logic of the write data slice
// ======================================================================

module huadq_logic (
    input  logic        clk_word,
    input  logic        clk_tx,
    input  logic        clk_rx,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [31:0] tx_bits,
    output logic        dqs_enable,
    input  logic [31:0] rx_bits,

    output logic [5:0]  pu_code,
    output logic [5:0]  pd_code,
    output logic [1:0]  dm_code,
    output logic [6:0]  dl_code,
    output logic [47:0] vref_code,

    output logic        zq_step,
    output logic        zq_swap,
    output logic        zq_strobe,
    input  logic        zq_decision,

    output logic        train_done,
    output logic [4:0]  train_flags
);

    localparam int LANES = 8;

    // ------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------

    logic word_rst_n;
    logic tx_rst_n;
    logic rx_rst_n;

    reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(word_rst_n));
    reset_sync tx_reset   (.clk(clk_tx),   .rst_n(rst_n), .rst_sync_n(tx_rst_n));
    reset_sync rx_reset   (.clk(clk_rx),   .rst_n(rst_n), .rst_sync_n(rx_rst_n));

    // ------------------------------------------------------------------
    // Nets
    // ------------------------------------------------------------------

    logic                  train_start;
    logic                  recentre_start;
    logic                  prbs_select;
    logic [5:0]            vref_start;
    logic [3:0]            rx_latency;
    logic [4:0]            dac_wait_step;
    logic [4:0]            dac_wait_jump;

    logic                  zq_start;
    logic                  zq_busy;
    logic                  zq_timeout;
    logic [5:0]            trained_pu;
    logic [5:0]            trained_pd;
    logic [5:0]            trip_normal;
    logic [5:0]            trip_swapped;

    logic [6:0]            trained_dl;
    logic [6*LANES-1:0]    trained_vref;
    logic [4*LANES-1:0]    slip;
    logic [2*LANES-1:0]    delay;
    logic                  align_pattern;
    logic [3:0]            train_phase;
    logic [15:0]           training_clocks;
    logic [6:0]            window_left;
    logic [6:0]            window_right;

    logic [15:0]           tx_word;
    logic                  word_toggle;
    logic [16*LANES-1:0]   raw_word;
    logic                  rx_active;
    logic [16*LANES-1:0]   slipped_word;
    logic [16*LANES-1:0]   aligned_word;
    logic [LANES-1:0]      word_error;
    logic [LANES-1:0]      word_zero;

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    regs #(.LANES(LANES)) registers (
        .clk             (clk_word),
        .rst_n           (word_rst_n),
        .reg_write       (reg_write),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .train_start     (train_start),
        .recentre_start  (recentre_start),
        .prbs_15         (prbs_select),
        .vref_start      (vref_start),
        .rx_latency      (rx_latency),
        .dac_wait_step   (dac_wait_step),
        .dac_wait_jump   (dac_wait_jump),
        .trained_pu      (trained_pu),
        .trained_pd      (trained_pd),
        .trained_dl      (trained_dl),
        .trained_vref    (trained_vref),
        .pu_code         (pu_code),
        .pd_code         (pd_code),
        .dm_code         (dm_code),
        .dl_code         (dl_code),
        .vref_code       (vref_code),
        .zq_busy         (zq_busy),
        .train_done      (train_done),
        .train_flags     (train_flags),
        .train_phase     (train_phase),
        .rx_active       (rx_active),
        .training_clocks (training_clocks),
        .window_left     (window_left),
        .window_right    (window_right),
        .trip_normal     (trip_normal),
        .trip_swapped    (trip_swapped),
        .slip            (slip),
        .delay           (delay),
        .word_error      (word_error)
    );

    // ------------------------------------------------------------------
    // Calibration and training
    // ------------------------------------------------------------------

    zq_cal calibration (
        .clk          (clk_word),
        .rst_n        (word_rst_n),
        .start        (zq_start),
        .pu_code      (trained_pu),
        .pd_code      (trained_pd),
        .zq_step      (zq_step),
        .zq_swap      (zq_swap),
        .zq_strobe    (zq_strobe),
        .zq_decision  (zq_decision),
        .busy         (zq_busy),
        .timeout      (zq_timeout),
        .trip_normal  (trip_normal),
        .trip_swapped (trip_swapped)
    );

    train_seq #(.LANES(LANES)) sequencer (
        .clk             (clk_word),
        .rst_n           (word_rst_n),
        .start           (train_start),
        .recentre_start  (recentre_start),
        .vref_start      (vref_start),
        .rx_latency      (rx_latency),
        .dac_wait_step   (dac_wait_step),
        .dac_wait_jump   (dac_wait_jump),
        .zq_start        (zq_start),
        .zq_busy         (zq_busy),
        .zq_timeout      (zq_timeout),
        .rx_active       (rx_active),
        .word_error      (word_error),
        .word_zero       (word_zero),
        .slipped_word    (slipped_word),
        .tx_word         (tx_word),
        .dqs_enable      (dqs_enable),
        .dl_code         (trained_dl),
        .vref_code       (trained_vref),
        .slip            (slip),
        .delay           (delay),
        .align_pattern   (align_pattern),
        .done            (train_done),
        .flags           (train_flags),
        .phase           (train_phase),
        .training_clocks (training_clocks),
        .window_left     (window_left),
        .window_right    (window_right)
    );

    // ------------------------------------------------------------------
    // Pattern
    // ------------------------------------------------------------------
    // Training sweeps run PRBS-7 and alignment runs PRBS-15. The
    // register choice applies once training is done.

    prbs #(.LANES(LANES)) pattern (
        .clk        (clk_word),
        .rst_n      (word_rst_n),
        .select_15  (align_pattern || (train_done && prbs_select)),
        .tx_word    (tx_word),
        .rx_words   (aligned_word),
        .word_error (word_error),
        .word_zero  (word_zero)
    );

    // ------------------------------------------------------------------
    // Transmit
    // ------------------------------------------------------------------

    always_ff @(posedge clk_word or negedge word_rst_n)
        if (!word_rst_n) word_toggle <= 1'b0;
        else             word_toggle <= !word_toggle;

    ser16to4 #(.LANES(LANES)) serialiser (
        .clk_tx      (clk_tx),
        .rst_n       (tx_rst_n),
        .word        ({LANES{tx_word}}),
        .word_toggle (word_toggle),
        .tx_bits     (tx_bits)
    );

    // ------------------------------------------------------------------
    // Receive
    // ------------------------------------------------------------------

    des4to16 #(.LANES(LANES)) deserialiser (
        .clk_rx    (clk_rx),
        .rx_rst_n  (rx_rst_n),
        .rx_bits   (rx_bits),
        .clk_word  (clk_word),
        .rst_n     (word_rst_n),
        .raw_word  (raw_word),
        .rx_active (rx_active)
    );

    word_align #(.LANES(LANES)) alignment (
        .clk          (clk_word),
        .raw_word     (raw_word),
        .slip         (slip),
        .delay        (delay),
        .slipped_word (slipped_word),
        .aligned_word (aligned_word)
    );

endmodule
