// ----------------------------------------------------------------------------
// hb_testctl.sv  Always-on test enable, clear and isolation
// ----------------------------------------------------------------------------
// Logic of the kit cells beside the test mux on VDD (spice/hutbit_test.spice).
// The header and the power-good detector reduce to power_good here.
`timescale 1ns/1ps
`default_nettype none

module hb_testctl (
    input  wire  clk,
    input  wire  test,
    input  wire  power_good,
    input  wire  bist_pass,
    output wire  ten,
    output wire  bist_clk,
    output logic clear_n,
    output wire  select,
    output wire  pass
);

    assign ten = test & power_good;

    // clear release and mux select
    // Both registers drop at once with TEN. The clear lets go on the first falling
    // edge with VDDT up, and the select only on the next, so the self-test has
    // been cleared by at least one edge before it reaches the core or PASS. The
    // kit flip-flop's reset is a level, so the select is 0 while TEN is low from
    // time 0 on, before any edge of TEN has reset the register.
    logic select_q;

    always_ff @(negedge clk or negedge ten) begin
        if (!ten) begin
            clear_n  <= 1'b0;
            select_q <= 1'b0;
        end else begin
            clear_n  <= 1'b1;
            select_q <= clear_n;
        end
    end

    assign select = select_q & ten;

    // gated self-test clock
    // No clock reaches VDDT while it charges.
    assign bist_clk = clk & ten;

    // PASS isolation, lpflow_inputiso0n_1
    assign pass = bist_pass & select;

endmodule

`default_nettype wire
