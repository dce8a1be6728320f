// ======================================================================
// zq_tb.sv : ZQ search against an ideal comparator
// ======================================================================

`timescale 1ps/1ps

module zq_tb;

    logic       clk = 0, rst_n = 0, start = 0;
    logic [5:0] pu_code, pd_code, trip_normal, trip_swapped;
    logic       zq_step, zq_swap, zq_strobe, busy, timeout;
    logic       zq_decision = 0;
    int         failures = 0;

    zq_cal dut (.*);

    always #1000 clk = !clk;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // ------------------------------------------------------------------
    // Replica and comparator
    // ------------------------------------------------------------------
    // Node zq rises and node mid falls with their codes, 1.8 mV a code
    // as in the replica at ss, so 15 mV of offset is worth 8 codes. The comparator output
    // is held from the word clock after each strobe, and is garbage
    // while a strobe is high to catch a decision read too early.

    localparam real REF  = 0.35;
    localparam real STEP = 0.0018;

    real pu_centre, pd_centre, offset;
    int  fault;                  // 0 none, 1 resistor missing, 2 shorted

    function automatic real node_voltage();
        if (!zq_step) begin
            if (fault == 1) return 0.70;
            if (fault == 2) return 0.0;
            return REF + (real'(pu_code) - pu_centre) * STEP;
        end
        return REF - (real'(pd_code) - pd_centre) * STEP;
    endfunction

    always @(posedge clk)
        if (zq_strobe) begin
            if (!zq_swap) zq_decision <= node_voltage() - REF + offset > 0.0;
            else          zq_decision <= REF - node_voltage() + offset > 0.0;
        end else if (!busy) begin
            zq_decision <= 1'bx;
        end

    always @(posedge clk) #1 if (zq_strobe) zq_decision = $urandom_range(1);

    // ------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------

    int clocks;

    task automatic calibrate(input real pu_at, input real pd_at, input real offset_v, input int fault_kind);
        pu_centre = pu_at;
        pd_centre = pd_at;
        offset    = offset_v;
        fault     = fault_kind;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        clocks = 1;
        while (busy && clocks < 3000) begin
            @(negedge clk);
            clocks++;
        end
    endtask

    // Offset-free code: the first code past the reference
    function automatic int ideal(input real centre);
        return int'($ceil(centre));
    endfunction

    real pu_list [5] = '{9.4, 17.6, 28.2, 45.5, 53.5};
    real pd_list [5] = '{54.3, 44.4, 33.8, 20.5, 10.4};
    real offsets [3] = '{-0.015, 0.0, 0.015};

    initial begin
        repeat (2) @(posedge clk);
        #100 rst_n = 1;

        foreach (pu_list[i])
            foreach (offsets[k]) begin
                calibrate(pu_list[i], pd_list[i], offsets[k], 0);
                $display("pu centre %4.1f pd centre %4.1f offset %6.3f: pu %0d pd %0d in %0d clocks",
                         pu_list[i], pd_list[i], offsets[k], pu_code, pd_code, clocks);
                check(!timeout, "timeout in a normal search");
                check(pu_code >= ideal(pu_list[i]) - 1 && pu_code <= ideal(pu_list[i]) + 1,
                      $sformatf("pull-up code %0d, offset-free %0d", pu_code, ideal(pu_list[i])));
                check(pd_code >= ideal(pd_list[i]) - 1 && pd_code <= ideal(pd_list[i]) + 1,
                      $sformatf("pull-down code %0d, offset-free %0d", pd_code, ideal(pd_list[i])));
                check(clocks <= 110, $sformatf("calibration took %0d clocks", clocks));
            end

        // A trip pushed past code 63 by the offset leaves one search
        // without its trip code
        calibrate(57.5, 33.8, 0.015, 0);
        $display("pull-up trip past the range: timeout %b pu %0d pd %0d in %0d clocks",
                 timeout, pu_code, pd_code, clocks);
        check(timeout, "trip outside the range without timeout");

        // Missing and shorted resistor
        for (int kind = 1; kind <= 2; kind++) begin
            calibrate(28.2, 33.8, 0.0, kind);
            $display("fault %0d: timeout %b pu %0d pd %0d in %0d clocks", kind, timeout, pu_code, pd_code, clocks);
            check(timeout, $sformatf("fault %0d without timeout", kind));
            check(clocks >= 256 && clocks <= 344, $sformatf("fault %0d ended after %0d clocks", kind, clocks));
            check(pd_code >= 33 && pd_code <= 35, "pull-down code lost after a pull-up timeout");
        end

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "zq bench failed");
        $finish;
    end

endmodule
