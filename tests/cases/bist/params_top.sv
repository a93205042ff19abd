// ----------------------------------------------------------------------------
// params_top.sv  Model instance that only starts and stops
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module params_top #(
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

    wire [15:0] q;
    wire        pass;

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
        .VDD (1'b1), .VSS (1'b0), .CLK (1'b0), .A (4'd0), .D (16'd0),
        .WE (1'b0), .HOLD (1'b0), .TEST (1'b0), .Q (q), .PASS (pass)
    );

    initial #1 begin
        $display("params_top: started");
        $finish;
    end

endmodule
