// ======================================================================
// nearest_run.sv : bounded passing run of a sweep nearest a target
// ======================================================================

module nearest_run #(
    parameter int WIDTH    = 5,    // index bits
    parameter int FRACTION = 2     // target bits below one index step
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      clear,
    input  logic                      push,
    input  logic                      pass,
    input  logic [WIDTH+FRACTION-1:0] target,
    output logic                      found,
    output logic [WIDTH-1:0]          first_index,
    output logic [WIDTH-1:0]          last_index
);

    logic [WIDTH-1:0]          index;
    logic [WIDTH-1:0]          run_first;
    logic                      open;
    logic [WIDTH-1:0]          start;
    logic [WIDTH-1:0]          stop;
    logic                      closing;
    logic [WIDTH+FRACTION-1:0] low;
    logic [WIDTH+FRACTION-1:0] high;
    logic [WIDTH+FRACTION-1:0] gap;
    logic [WIDTH+FRACTION-1:0] distance;

    // A run closes at its first failing code. It is taken only when a
    // failing code lies before it too and it holds more than one index,
    // so a run cut by a range end or a lone pass at a ragged edge is not.
    assign start   = open ? run_first : index;
    assign stop    = index - 1'b1;
    assign closing = push && open && !pass && run_first != '0 && stop != run_first;

    // Distance in target units, 0 when the target lies inside the run
    assign low  = {run_first, FRACTION'(0)};
    assign high = {stop, FRACTION'(0)};
    always_comb begin
        if (target < low)       gap = low - target;
        else if (target > high) gap = target - high;
        else                    gap = '0;
    end

    // An equal distance keeps the earlier run
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            index       <= '0;
            run_first   <= '0;
            open        <= 1'b0;
            found       <= 1'b0;
            first_index <= '0;
            last_index  <= '0;
            distance    <= '0;
        end else if (clear) begin
            index       <= '0;
            run_first   <= '0;
            open        <= 1'b0;
            found       <= 1'b0;
            first_index <= '0;
            last_index  <= '0;
            distance    <= '0;
        end else if (push) begin
            index     <= index + 1'b1;
            run_first <= start;
            open      <= pass;
            if (closing && (!found || gap < distance)) begin
                found       <= 1'b1;
                first_index <= run_first;
                last_index  <= stop;
                distance    <= gap;
            end
        end

endmodule
