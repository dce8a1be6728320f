// ======================================================================
// regs.sv : register block and code overrides
// ======================================================================

module regs #(
    parameter int LANES = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  reg_write,
    input  logic [5:0]            reg_addr,
    // Write bits 14:13 and 7 hold no field in any register
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]           reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0]           reg_rdata,

    // Settings
    output logic                  train_start,
    output logic                  recentre_start,
    output logic                  prbs_15,
    output logic [5:0]            vref_start,
    output logic [3:0]            rx_latency,
    output logic [4:0]            dac_wait_step,
    output logic [4:0]            dac_wait_jump,

    // Trained codes in, codes to the analog blocks out
    input  logic [5:0]            trained_pu,
    input  logic [5:0]            trained_pd,
    input  logic [6:0]            trained_dl,
    input  logic [6*LANES-1:0]    trained_vref,
    output logic [5:0]            pu_code,
    output logic [5:0]            pd_code,
    output logic [1:0]            dm_code,
    output logic [6:0]            dl_code,
    output logic [6*LANES-1:0]    vref_code,

    // Status
    input  logic                  zq_busy,
    input  logic                  train_done,
    input  logic [4:0]            train_flags,
    input  logic [3:0]            train_phase,
    input  logic                  rx_active,
    input  logic [15:0]           training_clocks,
    input  logic [6:0]            window_left,
    input  logic [6:0]            window_right,
    input  logic [5:0]            trip_normal,
    input  logic [5:0]            trip_swapped,
    input  logic [4*LANES-1:0]    slip,
    input  logic [2*LANES-1:0]    delay,
    input  logic [LANES-1:0]      word_error
);

    // ------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------

    localparam logic [5:0] CONTROL       = 6'h00;
    localparam logic [5:0] PRBS          = 6'h01;
    localparam logic [5:0] STATUS        = 6'h02;
    localparam logic [5:0] TRAIN_CLOCKS  = 6'h03;
    localparam logic [5:0] PU            = 6'h04;
    localparam logic [5:0] PD            = 6'h05;
    localparam logic [5:0] DM            = 6'h06;
    localparam logic [5:0] DL            = 6'h07;
    localparam logic [5:0] VREF          = 6'h08;    // 0x08 to 0x0F, one a DQ
    localparam logic [5:0] VREF_START    = 6'h10;
    localparam logic [5:0] RX_LATENCY    = 6'h11;
    localparam logic [5:0] DAC_WAIT      = 6'h12;
    localparam logic [5:0] WINDOW        = 6'h13;
    localparam logic [5:0] ZQ_TRIPS      = 6'h14;
    localparam logic [5:0] ALIGN         = 6'h18;    // 0x18 to 0x1F
    localparam logic [5:0] ERRORS        = 6'h20;    // 0x20 to 0x27

    // ------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------

    logic             pu_override;
    logic [5:0]       pu_value;
    logic             pd_override;
    logic [5:0]       pd_value;
    logic             dl_override;
    logic [6:0]       dl_value;
    logic [LANES-1:0] vref_override;
    logic [5:0]       vref_value [LANES];
    logic             started;
    logic             clear_errors;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            started       <= 1'b0;
            train_start   <= 1'b0;
            recentre_start <= 1'b0;
            clear_errors  <= 1'b0;
            prbs_15       <= 1'b0;
            vref_start    <= 6'd31;
            rx_latency    <= 4'd5;
            dac_wait_step <= 5'd12;
            dac_wait_jump <= 5'd24;
            dm_code       <= 2'd0;
            pu_override   <= 1'b0;
            pu_value      <= '0;
            pd_override   <= 1'b0;
            pd_value      <= '0;
            dl_override   <= 1'b0;
            dl_value      <= '0;
            vref_override <= '0;
            for (int lane = 0; lane < LANES; lane++)
                vref_value[lane] <= '0;
        end else begin
            // Training starts once after reset and on every start write
            started        <= 1'b1;
            train_start    <= !started || (reg_write && reg_addr == CONTROL && reg_wdata[0]);
            clear_errors   <= reg_write && reg_addr == CONTROL && reg_wdata[1];
            recentre_start <= reg_write && reg_addr == CONTROL && reg_wdata[2];

            if (reg_write)
                case (reg_addr)
                    PRBS:       prbs_15 <= reg_wdata[0];
                    PU:         {pu_override, pu_value} <= {reg_wdata[15], reg_wdata[5:0]};
                    PD:         {pd_override, pd_value} <= {reg_wdata[15], reg_wdata[5:0]};
                    DM:         dm_code <= reg_wdata[1:0];
                    DL:         {dl_override, dl_value} <= {reg_wdata[15], reg_wdata[6:0]};
                    VREF_START: vref_start <= reg_wdata[5:0];
                    RX_LATENCY: rx_latency <= reg_wdata[3:0];
                    DAC_WAIT:   {dac_wait_jump, dac_wait_step} <= {reg_wdata[12:8], reg_wdata[4:0]};
                    default:
                        for (int lane = 0; lane < LANES; lane++)
                            if (reg_addr == VREF + 6'(lane))
                                {vref_override[lane], vref_value[lane]} <= {reg_wdata[15], reg_wdata[5:0]};
                endcase
        end

    // ------------------------------------------------------------------
    // Codes to the analog blocks
    // ------------------------------------------------------------------
    // The ZQ search drives the replica even when a driver code is held,
    // so that its trip codes can still be read. Delay and Vref overrides
    // hold during the sweeps as well.

    assign pu_code = (pu_override && !zq_busy) ? pu_value : trained_pu;
    assign pd_code = (pd_override && !zq_busy) ? pd_value : trained_pd;
    assign dl_code = dl_override ? dl_value : trained_dl;

    for (genvar lane = 0; lane < LANES; lane++) begin : vref_select
        assign vref_code[6*lane +: 6] = vref_override[lane] ? vref_value[lane] : trained_vref[6*lane +: 6];
    end

    // ------------------------------------------------------------------
    // Error counts
    // ------------------------------------------------------------------
    // Words in error on each DQ after training, saturating. Counting
    // starts 31 word clocks after training completes, because the change
    // from the alignment pattern back to PRBS-7 is still in the receive
    // path until then.

    logic [15:0] errors [LANES];
    logic [4:0]  settle;
    logic        counting;

    assign counting = train_done && settle == 5'd31;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            settle <= '0;
            for (int lane = 0; lane < LANES; lane++)
                errors[lane] <= '0;
        end else begin
            if (!train_done)          settle <= '0;
            else if (settle != 5'd31) settle <= settle + 5'd1;

            for (int lane = 0; lane < LANES; lane++)
                if (clear_errors || !counting)
                    errors[lane] <= '0;
                else if (word_error[lane] && errors[lane] != 16'hFFFF)
                    errors[lane] <= errors[lane] + 16'd1;
        end

    // ------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            reg_rdata <= '0;
            case (reg_addr)
                PRBS:         reg_rdata <= {15'd0, prbs_15};
                STATUS:       reg_rdata <= {3'd0, rx_active, train_phase, 2'd0, train_flags, train_done};
                TRAIN_CLOCKS: reg_rdata <= training_clocks;
                PU:           reg_rdata <= {pu_override, 9'd0, pu_code};
                PD:           reg_rdata <= {pd_override, 9'd0, pd_code};
                DM:           reg_rdata <= {14'd0, dm_code};
                DL:           reg_rdata <= {dl_override, 8'd0, dl_code};
                VREF_START:   reg_rdata <= {10'd0, vref_start};
                RX_LATENCY:   reg_rdata <= {12'd0, rx_latency};
                DAC_WAIT:     reg_rdata <= {3'd0, dac_wait_jump, 3'd0, dac_wait_step};
                WINDOW:       reg_rdata <= {1'b0, window_right, 1'b0, window_left};
                ZQ_TRIPS:     reg_rdata <= {2'd0, trip_swapped, 2'd0, trip_normal};
                default:
                    for (int lane = 0; lane < LANES; lane++) begin
                        if (reg_addr == VREF + 6'(lane))
                            reg_rdata <= {vref_override[lane], 9'd0, vref_code[6*lane +: 6]};
                        if (reg_addr == ALIGN + 6'(lane))
                            reg_rdata <= {10'd0, delay[2*lane +: 2], slip[4*lane +: 4]};
                        if (reg_addr == ERRORS + 6'(lane))
                            reg_rdata <= errors[lane];
                    end
            endcase
        end

endmodule
