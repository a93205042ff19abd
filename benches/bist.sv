// ----------------------------------------------------------------------------
// bist.sv  Self-test bench on the Hutbit model: March C- and its checkerboard tail
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

// Parts: a build with some of BIST_PART_1 to BIST_PART_4 defined holds the
// cases of those parts only, and one with none defined holds them all. Part 4
// holds the direct model checks.
`ifndef BIST_PART_1
`ifndef BIST_PART_2
`ifndef BIST_PART_3
`ifndef BIST_PART_4
`define BIST_PART_1
`define BIST_PART_2
`define BIST_PART_3
`define BIST_PART_4
`endif
`endif
`endif
`endif

// ============================================================================
// One self-test run on its own model
// ============================================================================
module selftest_run #(
    parameter real   T_CLK_WL_NS  = -1.0,
    parameter real   T_WL_Q_NS    = -1.0,
    parameter real   T_WL_FALL_NS = -1.0,
    parameter real   T_WAKE_NS    = -1.0,
    parameter real   T_WRITE_NS   = -1.0,
    parameter real   E_READ_PJ    = -1.0,
    parameter real   E_WRITE_PJ   = -1.0,
    parameter real   I_HOLD_NA    = -1.0,
    parameter real   T_SETTLE_US  = -1.0,
    parameter real   TEST_RISE_NS = 105.0,  // mid-way through the fifth low phase
    parameter        NAME         = "good",
    parameter int    OUTCOME      = 0,     // 0 pass, 1 fault caught, 2 known miss
    parameter        MISS_REASON  = ""
) (
    input wire clk,
    input int  rises    // CLK rising edges so far
);

    localparam int HOLD_CYCLES  = 1 << 20;
    localparam int HOLDS        = 3;
    localparam int WORDS        = 16;
    localparam int MARCH_WRITES = 5 * WORDS;
    localparam int WRITES       = 7 * WORDS;   // March C-, {w CB}, the writes of {r CB, w ~CB}
    localparam int FINAL_READS  = WORDS;
    localparam int QUIET_CYCLES = 256;

    logic       test = 1'b0;
    wire [15:0] q;
    wire        pass;

    initial #(TEST_RISE_NS) test = 1'b1;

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
        .VDD (1'b1), .VSS (1'b0), .CLK (clk), .A (4'd0), .D (16'd0),
        .WE (1'b0), .HOLD (1'b0), .TEST (test), .Q (q), .PASS (pass)
    );

    // set by the bench's fault processes
    int injections = 0;

    // ------------------------------------------------------------------------
    // Order at the core
    // ------------------------------------------------------------------------
    // Writes: {w0}, the write of each read-write pair of March C-, {w CB}, and
    // the writes of {r CB, w ~CB}. Every paired write follows a read of its own
    // word. {r0} and {r ~CB} read the words upwards.
    function automatic int write_address(input int index);
        int element;
        element = index / WORDS;
        return (element == 3 || element == 4) ? WORDS - 1 - index % WORDS : index % WORDS;
    endfunction

    // CB: 0x5555 in even words, 0xAAAA in odd words
    function automatic logic [15:0] checkerboard(input int address);
        return (address % 2 == 0) ? 16'h5555 : 16'haaaa;
    endfunction

    function automatic logic [15:0] write_data(input int index);
        int element;
        element = index / WORDS;
        case (element)
            1, 3:    return 16'hffff;
            5:       return checkerboard(write_address(index));
            6:       return ~checkerboard(write_address(index));
            default: return 16'h0000;
        endcase
    endfunction

    int  writes_seen       = 0;
    int  final_reads       = 0;   // {r0}
    int  inverse_reads     = 0;   // {r ~CB}
    int  order_errors      = 0;
    int  writes_at_hold [HOLDS];
    bit  last_was_read     = 1'b0;
    int  last_read_address = -1;

    initial foreach (writes_at_hold[index]) writes_at_hold[index] = -1;

    // The core sees no access in hold, so this process sleeps through each
    // hold instead of waking on its 2^20 rising edges.
    always @(posedge clk) begin
        if (dut.in_hold) begin
            wait (!dut.in_hold);
        end else if (test === 1'b1) begin
            if (dut.core_we === 1'b1) begin
                if (writes_seen >= WRITES
                    || dut.core_a !== write_address(writes_seen)
                    || dut.core_d !== write_data(writes_seen)
                    || (writes_seen >= WORDS && !(writes_seen / WORDS == 5)
                        && !(last_was_read && last_read_address == dut.core_a)))
                    order_errors++;
                writes_seen++;
                last_was_read = 1'b0;
            end else begin
                if (writes_seen == MARCH_WRITES && final_reads < FINAL_READS) begin
                    if (dut.core_a !== final_reads) order_errors++;
                    final_reads++;
                end
                if (writes_seen == WRITES && inverse_reads < FINAL_READS) begin
                    if (dut.core_a !== inverse_reads) order_errors++;
                    inverse_reads++;
                end
                last_was_read     = 1'b1;
                last_read_address = dut.core_a;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Hold and wake
    // ------------------------------------------------------------------------
    // Each hold is counted, measured and woken from on its own. Its length is
    // the number of CLK rises between the two edges of in_hold, which both
    // come at a falling edge of CLK.
    int  holds          = 0;
    int  entry_rises  [HOLDS];
    int  hold_cycles  [HOLDS];
    real hold_level   [HOLDS];
    bit  hold_settled [HOLDS];
    real wake_margin_ns = 1.0e30;
    real hold_fall      = -1.0;

    initial foreach (hold_cycles[index]) begin
        entry_rises[index]  = 0;
        hold_cycles[index]  = 0;
        hold_level[index]   = 0.0;
        hold_settled[index] = 1'b0;
    end

    always @(posedge dut.in_hold) begin
        holds++;
        if (holds <= HOLDS) begin
            writes_at_hold[holds - 1] = writes_seen;
            entry_rises[holds - 1]    = rises;
        end
    end

    // The wake margin is smallest at the first rise after the hold ends.
    always @(negedge dut.in_hold) begin
        if (holds >= 1 && holds <= HOLDS) begin
            hold_cycles[holds - 1]  = rises - entry_rises[holds - 1];
            hold_level[holds - 1]   = dut.vgnd_level();
            hold_settled[holds - 1] = dut.vgnd_reached_hold;
        end
        hold_fall = $realtime;
        @(posedge clk);
        if ($realtime - hold_fall < wake_margin_ns) wake_margin_ns = $realtime - hold_fall;
    end

    // a hold still open at the verdict
    function automatic void count_open_hold();
        if (dut.in_hold && holds >= 1 && holds <= HOLDS)
            hold_cycles[holds - 1] = rises - entry_rises[holds - 1];
    endfunction

    // ------------------------------------------------------------------------
    // Q at the self-test's compare edge
    // ------------------------------------------------------------------------
    // Q is known from the first read after {w0} on, so every falling edge
    // after it must see a known word. The count wakes only while Q is unknown.
    int  q_unknown     = 0;
    int  reads_at_fill = -1;
    wire q_is_unknown  = $isunknown(q);

    initial begin
        wait (writes_seen >= WORDS);
        @(negedge clk) reads_at_fill = dut.read_count;
        wait (dut.read_count > reads_at_fill);
        forever begin
            wait (q_is_unknown);
            @(negedge clk) if (q_is_unknown) q_unknown++;
        end
    end

    // ------------------------------------------------------------------------
    // PASS
    // ------------------------------------------------------------------------
    real pass_time      = -1.0;
    real pass_energy_pj = 0.0;
    int  writes_at_pass = -1;
    int  final_at_pass  = -1;
    int  inverse_at_pass = -1;
    int  pass_drops     = 0;

    always @(posedge pass) begin
        pass_time      = $realtime;
        pass_energy_pj = dut.energy_now();
        writes_at_pass = writes_seen;
        final_at_pass  = final_reads;
        inverse_at_pass = inverse_reads;
    end

    always @(negedge pass)
        if (pass_time >= 0.0) pass_drops++;

    // ------------------------------------------------------------------------
    // End of the self-test
    // ------------------------------------------------------------------------
    // The verdict is settled once the sequencer has stayed in DONE for
    // QUIET_CYCLES, well past the last compare and PASS.
    int rises_at_change = 0;

    always @(dut.bist.element) rises_at_change = rises;

    function automatic bit finished();
        return dut.bist.element === dut.bist.DONE && rises - rises_at_change >= QUIET_CYCLES;
    endfunction

    // ------------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------------
    int failures = 0;

    function automatic void fail(input string what);
        $display("fail: %0s: %0s", NAME, what);
        failures++;
    endfunction

    // Checks of the test's order itself, for every run
    // writes before each hold, and the element that each hold follows
    function automatic int hold_after(input int index);
        return (index == 0) ? 2 * WORDS : (index == 1) ? 6 * WORDS : 7 * WORDS;
    endfunction

    function automatic string hold_name(input int index);
        return (index == 0) ? "up(r0,w1)" : (index == 1) ? "{w CB}" : "{r CB, w ~CB}";
    endfunction

    function automatic void check_march();
        if (writes_seen != WRITES)
            fail($sformatf("%0d writes, the test has %0d", writes_seen, WRITES));
        if (final_reads != FINAL_READS)
            fail($sformatf("%0d reads in {r0}, expected %0d", final_reads, FINAL_READS));
        if (inverse_reads != FINAL_READS)
            fail($sformatf("%0d reads in {r ~CB}, expected %0d", inverse_reads, FINAL_READS));
        if (order_errors != 0)
            fail($sformatf("%0d accesses out of the test's order", order_errors));
        if (holds != HOLDS)
            fail($sformatf("%0d holds, expected %0d", holds, HOLDS));
        for (int index = 0; index < HOLDS; index++) begin
            if (writes_at_hold[index] != hold_after(index))
                fail($sformatf("hold %0d entered after %0d writes, expected after %0s at %0d",
                               index + 1, writes_at_hold[index], hold_name(index),
                               hold_after(index)));
            if (hold_cycles[index] != HOLD_CYCLES)
                fail($sformatf("hold %0d of %0d CLK cycles, expected %0d", index + 1,
                               hold_cycles[index], HOLD_CYCLES));
            if (!hold_settled[index])
                fail($sformatf("VGND never reached its hold level in hold %0d", index + 1));
        end
        if (dut.wake_violations != 0)
            fail($sformatf("%0d accesses inside T_WAKE_NS", dut.wake_violations));
        if (q_unknown != 0)
            fail($sformatf("Q unknown at %0d falling edges", q_unknown));
    endfunction

    function automatic string times(input int count);
        if (count == 1) return "once";
        return $sformatf("%0d times", count);
    endfunction

    function automatic int evaluate();
        string summary;
        count_open_hold();
        check_march();
        summary = $sformatf("holds of %0d, %0d and %0d cycles, VGND at %0.1f, %0.1f and %0.1f %% of its hold level, wake margin %0.2f ns",
                            hold_cycles[0], hold_cycles[1], hold_cycles[2], hold_level[0] * 100.0,
                            hold_level[1] * 100.0, hold_level[2] * 100.0, wake_margin_ns);
        if (pass_time >= 0.0)
            summary = $sformatf("%0s, %0.1f pJ to PASS", summary, pass_energy_pj);
        else
            summary = $sformatf("%0s, PASS %b", summary, pass);

        case (OUTCOME)
            0: begin
                if (pass !== 1'b1)
                    fail($sformatf("PASS is %b at the end", pass));
                else if (writes_at_pass != WRITES || final_at_pass != FINAL_READS
                         || inverse_at_pass != FINAL_READS)
                    fail($sformatf("PASS rose after %0d writes, %0d reads of {r0} and %0d of {r ~CB}",
                                   writes_at_pass, final_at_pass, inverse_at_pass));
                if (pass_drops != 0)
                    fail("PASS fell after rising");
            end
            1: begin
                if (injections == 0)
                    fail("fault never injected");
                if (pass !== 1'b0)
                    fail($sformatf("fault not caught, PASS is %b", pass));
            end
        endcase

        if (failures != 0)
            $display("case %0s: FAIL, %0s", NAME, summary);
        else if (OUTCOME == 0)
            $display("case %0s: pass, %0s", NAME, summary);
        else if (pass === 1'b0)
            $display("case %0s: caught, PASS low, the fault acted %0s", NAME, times(injections));
        else
            $display("miss: %0s: %0s, the fault acted %0s", NAME, MISS_REASON, times(injections));
        return failures;
    endfunction

endmodule

// ============================================================================
// Bench
// ============================================================================
module bist #(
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

    localparam real PERIOD_NS = 20.0;
    localparam real END_NS    = (3 * (1 << 20) + 1024) * PERIOD_NS;
    localparam real POLL_NS   = 256 * PERIOD_NS;

    // TEST rises mid-way through a low phase, or around the fall at FALL_NS
    localparam real FALL_NS = 100.0;
    localparam real TEST_NS = 105.0;

    // CLK at 50 MHz, first rise at 10 ns
    // CLK stops low once every self-test has settled. The direct model checks
    // below run on pins of their own for longer than T_SETTLE_US, and the idle
    // self-tests would otherwise read word 0 on every cycle of it.
    logic clk     = 1'b0;
    int   rises   = 0;
    bit   settled = 1'b0;

    initial while (!settled) begin
        #(PERIOD_NS / 2.0);
        rises++;
        clk = 1'b1;
        #(PERIOD_NS / 2.0);
        clk = 1'b0;
    end

    `define HB_PARAMETERS \
        .T_CLK_WL_NS (T_CLK_WL_NS), .T_WL_Q_NS (T_WL_Q_NS), .T_WL_FALL_NS (T_WL_FALL_NS), \
        .T_WAKE_NS (T_WAKE_NS), .T_WRITE_NS (T_WRITE_NS), .E_READ_PJ (E_READ_PJ), \
        .E_WRITE_PJ (E_WRITE_PJ), .I_HOLD_NA (I_HOLD_NA), .T_SETTLE_US (T_SETTLE_US)

    // ------------------------------------------------------------------------
    // Good memory
    // ------------------------------------------------------------------------
`ifdef BIST_PART_1
    selftest_run #(`HB_PARAMETERS, .NAME ("good"), .TEST_RISE_NS (TEST_NS)) good (.clk, .rises);

    // TEST around a falling edge
    selftest_run #(`HB_PARAMETERS, .NAME ("test_minus_1ns"),   .TEST_RISE_NS (FALL_NS - 1.0))
        test_minus_1ns   (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("test_minus_0p1ns"), .TEST_RISE_NS (FALL_NS - 0.1))
        test_minus_0p1ns (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("test_at_fall"),     .TEST_RISE_NS (FALL_NS))
        test_at_fall     (.clk, .rises);
`endif
`ifdef BIST_PART_2
    selftest_run #(`HB_PARAMETERS, .NAME ("test_plus_0p1ns"),  .TEST_RISE_NS (FALL_NS + 0.1))
        test_plus_0p1ns  (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("test_plus_1ns"),    .TEST_RISE_NS (FALL_NS + 1.0))
        test_plus_1ns    (.clk, .rises);
`endif

    // ------------------------------------------------------------------------
    // Memory faults
    // ------------------------------------------------------------------------
`ifdef BIST_PART_2
    selftest_run #(`HB_PARAMETERS, .NAME ("stuck_at_1"),            .OUTCOME (1))
        stuck      (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("transition_0_to_1"),     .OUTCOME (1))
        transition (.clk, .rises);
`endif
`ifdef BIST_PART_3
    selftest_run #(`HB_PARAMETERS, .NAME ("coupling_word_3_to_12"), .OUTCOME (1))
        coupling   (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("address_2_and_10"),      .OUTCOME (1))
        aliased    (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("retention_loses_1"),     .OUTCOME (1))
        retention  (.clk, .rises);
`endif

    // Faults that March C- on solid backgrounds cannot see, caught by the tail
`ifdef BIST_PART_4
    selftest_run #(`HB_PARAMETERS, .NAME ("retention_loses_0"),     .OUTCOME (1))
        retention_zero (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("coupling_in_word"),      .OUTCOME (1))
        in_word        (.clk, .rises);
    selftest_run #(`HB_PARAMETERS, .NAME ("cb_hold_loses_0"),       .OUTCOME (1))
        cb_hold        (.clk, .rises);
`endif

`ifdef BIST_PART_2
    // Word 6 bit 9 stuck at 1
    always @(stuck.dut.memory[6])
        if (stuck.dut.memory[6][9] !== 1'b1) begin
            stuck.dut.memory[6][9] = 1'b1;
            stuck.injections++;
        end

    // Word 9 bit 2 cannot rise
    logic transition_before = 1'bx;
    always @(transition.dut.memory[9]) begin
        if (transition_before === 1'b0 && transition.dut.memory[9][2] === 1'b1) begin
            transition.dut.memory[9][2] = 1'b0;
            transition.injections++;
        end
        transition_before = transition.dut.memory[9][2];
    end
`endif

`ifdef BIST_PART_3
    // A change of word 3 bit 7 inverts word 12 bit 7
    logic coupling_before = 1'bx;
    always @(coupling.dut.memory[3]) begin
        if (!$isunknown(coupling_before) && !$isunknown(coupling.dut.memory[3][7])
            && coupling.dut.memory[3][7] !== coupling_before) begin
            coupling.dut.memory[12][7] = ~coupling.dut.memory[12][7];
            coupling.injections++;
        end
        coupling_before = coupling.dut.memory[3][7];
    end

    // Addresses 2 and 10 reach one word
    always @(aliased.dut.memory[2])
        if (aliased.dut.memory[10] !== aliased.dut.memory[2]) begin
            aliased.dut.memory[10] = aliased.dut.memory[2];
            aliased.injections++;
        end
    always @(aliased.dut.memory[10])
        if (aliased.dut.memory[2] !== aliased.dut.memory[10]) begin
            aliased.dut.memory[2] = aliased.dut.memory[10];
            aliased.injections++;
        end

    // Word 7 bit 11 loses its 1 once VGND has reached its hold level
    always @(posedge retention.dut.vgnd_reached_hold)
        if (retention.dut.in_hold && retention.dut.memory[7][11] === 1'b1) begin
            retention.dut.memory[7][11] = 1'b0;
            retention.injections++;
        end
`endif

`ifdef BIST_PART_4
    // Word 4 bit 0 loses its 0 once VGND has reached its hold level
    always @(posedge retention_zero.dut.vgnd_reached_hold)
        if (retention_zero.dut.in_hold && retention_zero.dut.memory[4][0] === 1'b0) begin
            retention_zero.dut.memory[4][0] = 1'b1;
            retention_zero.injections++;
        end

    // Word 11 bit 6 loses its 0 in the tail's first hold only, where it holds
    // CB's 0; it holds 1 in the other two holds.
    always @(posedge cb_hold.dut.vgnd_reached_hold)
        if (cb_hold.dut.in_hold && cb_hold.holds == 2 && cb_hold.dut.memory[11][6] === 1'b0) begin
            cb_hold.dut.memory[11][6] = 1'b1;
            cb_hold.injections++;
        end

    // A rise of word 5 bit 4 sets bit 5
    logic in_word_before = 1'bx;
    always @(in_word.dut.memory[5]) begin
        if (in_word_before === 1'b0 && in_word.dut.memory[5][4] === 1'b1
            && in_word.dut.memory[5][5] !== 1'b1) begin
            in_word.dut.memory[5][5] = 1'b1;
            in_word.injections++;
        end
        in_word_before = in_word.dut.memory[5][4];
    end
`endif

`ifdef BIST_PART_4
    // ------------------------------------------------------------------------
    // Direct model checks
    // ------------------------------------------------------------------------
    // A model of its own, driven from the pins with TEST low. Its wake time
    // is the pin limit of 5 ns, so that an access 1 ns after HOLD falls is
    // inside it whatever the parameter set.
    localparam real WAKE_LONG_NS = 5.0;
    localparam real STEP_NS      = 0.02;

    logic        pin_vdd  = 1'b1;
    logic        pin_clk  = 1'b0;
    logic [3:0]  pin_a    = 4'd0;
    logic [15:0] pin_d    = 16'd0;
    logic        pin_we   = 1'b0;
    logic        pin_hold = 1'b0;
    wire  [15:0] pin_q;
    wire         pin_pass;

    hutbit_model #(
        .T_CLK_WL_NS (T_CLK_WL_NS), .T_WL_Q_NS (T_WL_Q_NS), .T_WL_FALL_NS (T_WL_FALL_NS),
        .T_WAKE_NS (WAKE_LONG_NS), .T_WRITE_NS (T_WRITE_NS), .E_READ_PJ (E_READ_PJ),
        .E_WRITE_PJ (E_WRITE_PJ), .I_HOLD_NA (I_HOLD_NA), .T_SETTLE_US (T_SETTLE_US)
    ) direct (
        .VDD (pin_vdd), .VSS (1'b0), .CLK (pin_clk), .A (pin_a), .D (pin_d),
        .WE (pin_we), .HOLD (pin_hold), .TEST (1'b0), .Q (pin_q), .PASS (pin_pass)
    );

    int  direct_failures = 0;
    bit  direct_done     = 1'b0;
    real hold_ns_total   = 0.0;

    task automatic expect_q(input string what, input logic [15:0] expected);
        if (pin_q !== expected) begin
            $display("fail: model: %0s: Q is %h, expected %h", what, pin_q, expected);
            direct_failures++;
        end
    endtask

    task automatic expect_true(input string what, input bit condition);
        if (!condition) begin
            $display("fail: model: %0s", what);
            direct_failures++;
        end
    endtask

    // One cycle from a low phase: pins set, CLK high for high_ns, low 10 ns
    task automatic access(input bit write, input logic [3:0] address,
                          input logic [15:0] data, input real high_ns);
        pin_we = write;
        pin_a  = address;
        pin_d  = data;
        #(PERIOD_NS / 2.0);
        pin_clk = 1'b1;
        #(high_ns);
        pin_clk = 1'b0;
        #(PERIOD_NS / 2.0);
    endtask

    // Hold of hold_ns with CLK low, ended at the end of the task
    task automatic hold_for(input real hold_ns);
        pin_hold = 1'b1;
        #(hold_ns);
        pin_hold = 1'b0;
        hold_ns_total += hold_ns;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    real access_ns;
    real write_high_ns;
    real hold_started;
    real settle_ns;
    real hold_energy_pj;
    real expected_pj;

    initial begin
        access_ns     = T_CLK_WL_NS + T_WL_Q_NS;
        write_high_ns = T_CLK_WL_NS + T_WRITE_NS - T_WL_FALL_NS;
        #(PERIOD_NS);

        // Read timing
        access(1, 4'd3, 16'h1234, PERIOD_NS / 2.0);
        access(1, 4'd4, 16'habcd, PERIOD_NS / 2.0);
        access(0, 4'd4, 16'h0000, PERIOD_NS / 2.0);
        expect_q("read of word 4", 16'habcd);
        pin_we = 1'b0;
        pin_a  = 4'd3;
        #(PERIOD_NS / 2.0);
        pin_clk = 1'b1;
        #(T_CLK_WL_NS - STEP_NS);
        expect_q("Q before the wordline", 16'habcd);
        #(2.0 * STEP_NS);
        expect_q("Q after the wordline", 16'hxxxx);
        #(T_WL_Q_NS - 2.0 * STEP_NS);
        expect_q("Q just before the read access", 16'hxxxx);
        #(2.0 * STEP_NS);
        expect_q("Q just after the read access", 16'h1234);
        #(PERIOD_NS / 2.0 - access_ns - STEP_NS);
        pin_clk = 1'b0;
        #(PERIOD_NS / 2.0);

        // Write pulse length
        access(1, 4'd3, 16'hffff, write_high_ns - STEP_NS);
        access(0, 4'd3, 16'h0000, PERIOD_NS / 2.0);
        expect_q("write with a short high phase", 16'bxxx1_xx1x_xx11_x1xx);
        access(1, 4'd5, 16'h1111, PERIOD_NS / 2.0);
        access(1, 4'd5, 16'h5555, write_high_ns + STEP_NS);
        access(0, 4'd5, 16'h0000, PERIOD_NS / 2.0);
        expect_q("write with a just long enough high phase", 16'h5555);

        // Short hold, then an access inside the wake time
        hold_for(10_000.0);
        expect_true("flag set by a hold shorter than T_SETTLE_US", !direct.vgnd_reached_hold);
        #(1.0);
        pin_clk = 1'b1;
        #(access_ns + STEP_NS);
        expect_q("read 1 ns after HOLD falls", 16'hxxxx);
        expect_true("wake violation not counted", direct.wake_violations == 1);
        #(PERIOD_NS / 2.0 - access_ns - STEP_NS);
        pin_clk = 1'b0;
        #(PERIOD_NS / 2.0);
        access(0, 4'd5, 16'h0000, PERIOD_NS / 2.0);
        expect_q("read after the wake time", 16'h5555);

        // Settled hold, with a write that must be ignored
        pin_hold     = 1'b1;
        hold_started = $realtime;
        settle_ns    = T_SETTLE_US * 1000.0;
        #(settle_ns / 2.0);
        expect_true($sformatf("VGND at %0.6f at half the settling time, expected %0.6f",
                              direct.vgnd_level(), 1.0 - 1.0 / $sqrt(10.0)),
                    magnitude(direct.vgnd_level() - (1.0 - 1.0 / $sqrt(10.0))) < 1.0e-6);
        access(1, 4'd5, 16'h0000, PERIOD_NS / 2.0);
        #(hold_started + settle_ns - 1.0 - $realtime);
        expect_true("flag set before T_SETTLE_US", !direct.vgnd_reached_hold);
        #(2.0);
        expect_true("flag not set after T_SETTLE_US", direct.vgnd_reached_hold);
        expect_true($sformatf("VGND at %0.6f after T_SETTLE_US, expected 0.9", direct.vgnd_level()),
                    magnitude(direct.vgnd_level() - 0.9) < 1.0e-4);
        #(hold_started + settle_ns + 100_000.0 - $realtime);
        pin_hold = 1'b0;
        hold_ns_total += $realtime - hold_started;
        expect_true("flag cleared after a settled hold", direct.vgnd_reached_hold);
        #(WAKE_LONG_NS + 1.0);
        access(0, 4'd5, 16'h0000, PERIOD_NS / 2.0);
        expect_q("read after a settled hold", 16'h5555);

        // Energy: 5 writes, 7 reads with the one in the wake time, and the holds
        hold_energy_pj = I_HOLD_NA * 1.8 * hold_ns_total * 1.0e-6;
        expected_pj    = 5.0 * E_WRITE_PJ + 7.0 * E_READ_PJ + hold_energy_pj;
        expect_true($sformatf("%0d writes and %0d reads counted, expected 5 and 7",
                              direct.write_count, direct.read_count),
                    direct.write_count == 5 && direct.read_count == 7);
        expect_true($sformatf("energy %0.6f pJ, expected %0.6f pJ", direct.energy_now(), expected_pj),
                    magnitude(direct.energy_now() - expected_pj) < 1.0e-6 * expected_pj);
        expect_true($sformatf("energy figure %0.6f pJ, expected %0.6f pJ", direct.energy_pj, expected_pj),
                    magnitude(direct.energy_pj - expected_pj) < 1.0e-6 * expected_pj);

        // Supply
        pin_vdd = 1'b0;
        #(1.0);
        expect_q("Q with VDD low", 16'hxxxx);
        pin_vdd = 1'bz;
        #(1.0);
        pin_vdd = 1'b1;
        #(PERIOD_NS);
        access(0, 4'd5, 16'h0000, PERIOD_NS / 2.0);
        expect_q("read after a supply loss", 16'hxxxx);

        expect_true("PASS not low with TEST low", pin_pass === 1'b0);
        direct_done = 1'b1;
    end
`endif

    // ------------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------------
    int failures = 0;

    // every self-test of the build settled
    function automatic bit cases_finished();
        bit result;
        result = 1'b1;
`ifdef BIST_PART_1
        result &= good.finished() && test_minus_1ns.finished() && test_minus_0p1ns.finished()
                  && test_at_fall.finished();
`endif
`ifdef BIST_PART_2
        result &= test_plus_0p1ns.finished() && test_plus_1ns.finished() && stuck.finished()
                  && transition.finished();
`endif
`ifdef BIST_PART_3
        result &= coupling.finished() && aliased.finished() && retention.finished();
`endif
`ifdef BIST_PART_4
        result &= retention_zero.finished() && in_word.finished() && cb_hold.finished();
`endif
        return result;
    endfunction

    // Polled every POLL_NS, a quarter period after a fall, clear of every edge
    initial begin
        #(PERIOD_NS / 4.0);
        do
            #(POLL_NS);
        while (!cases_finished());
        settled = 1'b1;
    end

    // END_NS bounds a self-test that never reaches DONE.
    initial begin
        fork
            #(END_NS);
`ifdef BIST_PART_4
            wait (settled && direct_done);
`else
            wait (settled);
`endif
        join_any
`ifdef BIST_PART_1
        failures += good.evaluate();
        failures += test_minus_1ns.evaluate();
        failures += test_minus_0p1ns.evaluate();
        failures += test_at_fall.evaluate();
`endif
`ifdef BIST_PART_2
        failures += test_plus_0p1ns.evaluate();
        failures += test_plus_1ns.evaluate();
        failures += stuck.evaluate();
        failures += transition.evaluate();
`endif
`ifdef BIST_PART_3
        failures += coupling.evaluate();
        failures += aliased.evaluate();
        failures += retention.evaluate();
`endif
`ifdef BIST_PART_4
        failures += retention_zero.evaluate();
        failures += in_word.evaluate();
        failures += cb_hold.evaluate();

        if (!direct_done) begin
            $display("fail: model: direct checks did not finish");
            direct_failures++;
        end
        $display("case model: %0s, %0d checks failed", direct_failures == 0 ? "pass" : "FAIL",
                 direct_failures);
        failures += direct_failures;
`endif

        $display("failures = %0d", failures);
        $finish;
    end

    `undef HB_PARAMETERS

endmodule

`default_nettype wire
