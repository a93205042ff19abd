// ----------------------------------------------------------------------------
// model_read.sv  Far-word read of the model, as the transistor deck
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module model_read #(
    parameter real T_CLK_WL_NS  = -1.0,
    parameter real T_WL_Q_NS    = -1.0,
    parameter real T_WL_FALL_NS = -1.0,
    parameter real T_WAKE_NS    = -1.0,
    parameter real T_WRITE_NS   = -1.0,
    parameter real E_READ_PJ    = -1.0,
    parameter real E_WRITE_PJ   = -1.0,
    parameter real I_HOLD_NA    = -1.0,
    parameter real T_SETTLE_US  = -1.0
);

    logic        clk  = 1'b0;
    logic        we   = 1'b1;
    logic        hold = 1'b0;
    logic        test = 1'b0;
    logic [3:0]  a    = 4'd15;
    logic [15:0] d    = 16'hffff;
    wire  [15:0] q;
    wire         pass;

    hutbit_model #(
        .T_CLK_WL_NS  (T_CLK_WL_NS),
        .T_WL_Q_NS    (T_WL_Q_NS),
        .T_WL_FALL_NS (T_WL_FALL_NS),
        .T_WAKE_NS    (T_WAKE_NS),
        .T_WRITE_NS   (T_WRITE_NS),
        .E_READ_PJ    (E_READ_PJ),
        .E_WRITE_PJ   (E_WRITE_PJ),
        .I_HOLD_NA    (I_HOLD_NA),
        .T_SETTLE_US  (T_SETTLE_US)
    ) dut (
        .VDD  (1'b1),
        .VSS  (1'b0),
        .CLK  (clk),
        .A    (a),
        .D    (d),
        .WE   (we),
        .HOLD (hold),
        .TEST (test),
        .Q    (q),
        .PASS (pass)
    );

    // clock
    // Cycle k rises at 10 + 20k ns, four cycles.
    initial begin
        #10;
        repeat (4) begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    // stimulus
    // Inputs move at 5 + 20k ns. Word 15 is written with 0xFFFF, read, written
    // with 0x0000 and read.
    initial begin
        #25 we = 1'b0;
        #20 we = 1'b1;
        d = 16'h0000;
        #20 we = 1'b0;
        #25 $finish;
    end

    // trace
    initial #0 $display("trace %0.4f %b %b", $realtime, clk, q[15]);

    always @(clk or q[15])
        $display("trace %0.4f %b %b", $realtime, clk, q[15]);

endmodule

`default_nettype wire
