// ======================================================================
// longest_run.sv : longest run of passing codes in a sweep
// ======================================================================

module longest_run #(
    parameter int WIDTH = 7        // index and length bits
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             push,
    input  logic             pass,
    input  logic             last,
    output logic [WIDTH-1:0] any_start,
    output logic [WIDTH-1:0] any_length,
    output logic [WIDTH-1:0] inside_start,
    output logic [WIDTH-1:0] inside_length
);

    logic [WIDTH-1:0] index;
    logic [WIDTH-1:0] run_start;
    logic [WIDTH-1:0] run_length;
    logic [WIDTH-1:0] length;
    logic [WIDTH-1:0] start;
    logic             closing;
    logic             bounded;

    // Run as it stands after this push
    assign start   = (pass && run_length == '0) ? index : run_start;
    assign length  = pass ? run_length + 1'b1 : run_length;
    assign closing = push && length != '0 && (!pass || last);

    // A run is inside when a failing code bounds it on both sides
    assign bounded = !pass && start != '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            index         <= '0;
            run_start     <= '0;
            run_length    <= '0;
            any_start     <= '0;
            any_length    <= '0;
            inside_start  <= '0;
            inside_length <= '0;
        end else if (clear) begin
            index         <= '0;
            run_start     <= '0;
            run_length    <= '0;
            any_start     <= '0;
            any_length    <= '0;
            inside_start  <= '0;
            inside_length <= '0;
        end else if (push) begin
            index      <= index + 1'b1;
            run_start  <= start;
            run_length <= pass ? length : '0;
            if (closing && length > any_length) begin
                any_start  <= start;
                any_length <= length;
            end
            if (closing && bounded && length > inside_length) begin
                inside_start  <= start;
                inside_length <= length;
            end
        end

endmodule
