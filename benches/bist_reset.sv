// ----------------------------------------------------------------------------
// bist_reset.sv  Reset testbench of the self-test, unknown outputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module bist_reset;

    localparam real HALF_PERIOD  = 10.0;
    localparam int  RESET_CYCLES = 200;
    localparam int  RUN_CYCLES   = 64;

    logic        clk;
    logic        test;
    logic [15:0] q;
    logic [3:0]  a;
    logic [15:0] d;
    logic        we;
    logic        hold;
    logic        pass;

    hb_bist dut (
        .clk  (clk),
        .test (test),
        .q    (q),
        .a    (a),
        .d    (d),
        .we   (we),
        .hold (hold),
        .pass (pass)
    );

    int  samples;
    int  unknowns;
    int  reset_ones;
    int  writes;
    int  cycles;
    bit  clock_on;
    bit  running;
    bit  armed;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------
    // Every output bit must be 0 or 1, and 0 while TEST is low.
    task automatic check_outputs;
        logic [22:0] outputs;
        outputs = {a, d, we, hold, pass};
        samples++;
        for (int bit_index = 0; bit_index < 23; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknowns++;
            else if (test === 1'b0 && outputs[bit_index] === 1'b1)
                reset_ones++;
        end
    endtask

    // Checks start once TEST has first fallen
    always @(clk) if (armed) begin
        #1.0;
        check_outputs();
        if (clk === 1'b0 && test === 1'b1 && we === 1'b1) writes++;
    end

    // ------------------------------------------------------------------------
    // Clock and read data
    // ------------------------------------------------------------------------
    initial begin
        clk = 1'b0;
        wait (clock_on);
        forever #(HALF_PERIOD) clk = ~clk;
    end

    // q patterns while TEST is low
    function automatic logic [15:0] reset_pattern(input int index);
        case (index % 6)
            0:       return 16'h0000;
            1:       return 16'hffff;
            2:       return 16'hxxxx;
            3:       return 16'h5a5a;
            4:       return 16'hzzzz;
            default: return {8'hxx, 8'h3c};
        endcase
    endfunction

    always @(negedge clk) begin
        cycles++;
        if (running) q <= cycles[0] ? 16'hffff : 16'h0000;
        else         q <= reset_pattern(cycles);
    end

    // ------------------------------------------------------------------------
    // Release and assertion
    // ------------------------------------------------------------------------
    // TEST rises at an offset from a falling edge, then runs the self-test.
    task automatic release_and_run(input real offset);
        @(negedge clk);
        running = 1'b1;
        #(2.0 * HALF_PERIOD + offset);
        test = 1'b1;
        repeat (RUN_CYCLES) @(negedge clk);
    endtask

    // TEST falls between edges, and the outputs are checked before the next one.
    task automatic assert_reset;
        @(posedge clk);
        #3.0;
        test = 1'b0;
        #0.5;
        check_outputs();
        running = 1'b0;
        repeat (8) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // TEST first falls with the clock stopped and every register unknown,
    // so only the asynchronous clear can set the outputs.
    initial begin
        samples    = 0;
        unknowns   = 0;
        reset_ones = 0;
        writes     = 0;
        cycles     = 0;
        clock_on   = 1'b0;
        running    = 1'b0;
        armed      = 1'b0;
        test       = 1'b1;
        q          = 16'hxxxx;

        #5.0;
        test  = 1'b0;
        armed = 1'b1;
        #1.0;
        check_outputs();
        #4.0;
        clock_on = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);

        release_and_run(-2.0);
        assert_reset();
        release_and_run(2.0);
        assert_reset();
        release_and_run(8.5);

        #1.0;
        $display("result samples %0d", samples);
        $display("result unknowns %0d", unknowns);
        $display("result reset_ones %0d", reset_ones);
        $display("result writes %0d", writes);
        $finish;
    end

endmodule
