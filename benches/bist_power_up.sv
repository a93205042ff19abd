// ----------------------------------------------------------------------------
// bist_power_up.sv  Self-test from power-up states, PASS held at 0
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module bist_power_up;

    localparam real HALF_PERIOD = 10.0;
    localparam int  HOLD_LOG2   = 4;
    localparam int  MARCH_READS = 112;   // March C- 80, {r CB, w ~CB} 16, {r ~CB} 16
    localparam int  RUN_CYCLES  = 360 + 3 * (1 << HOLD_LOG2);
    localparam int  CASES       = 12;

    logic        clk;
    logic        test;
    logic        power_good;
    logic [15:0] q;

    wire  [3:0]  bist_a;
    wire  [15:0] bist_d;
    wire         bist_we;
    wire         bist_hold;
    wire         bist_pass;
    wire         bist_clk;
    wire         clear_n;
    wire         select;
    wire         ten;
    wire         pass;

    hb_testctl control (
        .clk        (clk),
        .test       (test),
        .power_good (power_good),
        .bist_pass  (bist_pass),
        .ten        (ten),
        .bist_clk   (bist_clk),
        .clear_n    (clear_n),
        .select     (select),
        .pass       (pass)
    );

    hb_bist #(.HOLD_CYCLES_LOG2 (HOLD_LOG2)) dut (
        .clk  (bist_clk),
        .test (clear_n),
        .q    (q),
        .a    (bist_a),
        .d    (bist_d),
        .we   (bist_we),
        .hold (bist_hold),
        .pass (bist_pass)
    );

    // ------------------------------------------------------------------------
    // Memory
    // ------------------------------------------------------------------------
    // A good memory behind the test mux. Pins other than TEST stay low.
    logic [15:0] memory [16];
    int          reads;

    wire [3:0]  core_a    = select ? bist_a    : 4'd0;
    wire [15:0] core_d    = select ? bist_d    : 16'd0;
    wire        core_we   = select ? bist_we   : 1'b0;
    wire        core_hold = select ? bist_hold : 1'b0;

    always @(posedge clk) begin
        if (!core_hold) begin
            if (core_we) begin
                memory[core_a] <= core_d;
            end else begin
                q <= #2.0 memory[core_a];
                if (select) reads++;
            end
        end
    end

    initial begin
        clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Power-up states
    // ------------------------------------------------------------------------
    // Cases 0 to 3 hold the named worst states, the rest fixed-seed random ones.
    // Each register is forced and released, which leaves it at the forced value
    // until its own logic next assigns it.
    task power_up_state(input int index);
        int seed;
        logic [3:0]  element;
        logic [3:0]  address;
        logic [1:0]  sync;
        logic [HOLD_LOG2-1:0] count;
        logic [15:0] sample;
        logic [8:0]  flags;
        logic [2:0]  pairs;   // second bits of the two-bit pattern registers
        seed    = 1000 + index;
        element = $urandom(seed);
        address = $urandom;
        sync    = $urandom;
        count   = $urandom;
        sample  = $urandom;
        flags   = $urandom;
        pairs   = $urandom;
        case (index)
            0: sync = 2'b11;
            1: begin element = 4'd12; sync = 2'b00; end
            2: begin flags = 9'b1_0000_0000; sync = 2'b00; end
            3: begin sync = 2'b11; element = 4'd11; address = 4'd15; flags = 9'b1_0111_1111; end
            default: ;
        endcase
        force dut.sync           = sync;
        force dut.element        = element;
        force dut.address        = address;
        force dut.phase          = flags[0];
        force dut.count          = count;
        force dut.launched_read  = flags[1];
        force dut.launched_value = {pairs[0], flags[2]};
        force dut.launched_last  = flags[3];
        force dut.sampled_read   = flags[4];
        force dut.sampled_value  = {pairs[1], flags[5]};
        force dut.sampled_last   = flags[6];
        force dut.failed         = flags[7];
        force dut.pass           = flags[8];
        force dut.sample         = sample;
        force dut.data           = {pairs[2], flags[1]};
        force dut.we             = flags[2];
        force dut.hold           = flags[3];
        force dut.a              = address;
        #0.1;
        release dut.sync;
        release dut.element;
        release dut.address;
        release dut.phase;
        release dut.count;
        release dut.launched_read;
        release dut.launched_value;
        release dut.launched_last;
        release dut.sampled_read;
        release dut.sampled_value;
        release dut.sampled_last;
        release dut.failed;
        release dut.pass;
        release dut.sample;
        release dut.data;
        release dut.we;
        release dut.hold;
        release dut.a;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // TEST rises, the rail comes up in its power-up state, and power-good
    // follows after a delay that moves across the clock cycle.
    int failures;
    int early;
    int never;
    bit risen;

    task automatic run_case(input int index);
        real delay;
        int  reads_at_pass;
        delay = 31.0 + 7.3 * index;
        test       = 1'b0;
        power_good = 1'b0;
        repeat (4) @(negedge clk);
        for (int word = 0; word < 16; word++) memory[word] = $urandom;
        #(3.1 * index);
        test = 1'b1;
        #1.0;
        power_up_state(index);
        #(delay);
        power_good = 1'b1;

        reads         = 0;
        risen         = 1'b0;
        reads_at_pass = -1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            #0.5;
            if (pass !== 1'b0 && !risen) begin
                risen         = 1'b1;
                reads_at_pass = reads;
            end
        end
        if (!risen) begin
            never++;
            failures++;
            $display("case %0d: PASS never rose", index);
        end else if (reads_at_pass < MARCH_READS || pass !== 1'b1) begin
            early++;
            failures++;
            $display("case %0d: PASS was %b after %0d reads", index, pass, reads_at_pass);
        end else begin
            $display("case %0d: PASS rose after %0d reads", index, reads_at_pass);
        end
    endtask

    initial begin
        failures   = 0;
        early      = 0;
        never      = 0;
        test       = 1'b0;
        power_good = 1'b0;
        q          = 16'h0000;
        for (int index = 0; index < CASES; index++) run_case(index);
        $display("result cases %0d", CASES);
        $display("result early %0d", early);
        $display("result never %0d", never);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
