// ----------------------------------------------------------------------------
// hutbit_model.sv  Real-number model of the Hutbit macro
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module hutbit_model #(
    parameter real T_CLK_WL_NS  = -1.0,  // CLK rise to the far read wordline at VDD/2
    parameter real T_WL_Q_NS    = -1.0,  // far read wordline at VDD/2 to the last Q crossing, 20 fF
    parameter real T_WL_FALL_NS = -1.0,  // CLK fall to the far wordline at VDD/2
    parameter real T_WAKE_NS    = -1.0,  // HOLD fall to VGND within 10 mV of VSS
    parameter real T_WRITE_NS   = -1.0,  // write wordline rise to the cell flipped (latch crossing)
    parameter real E_READ_PJ    = -1.0,  // supply energy of one read cycle
    parameter real E_WRITE_PJ   = -1.0,  // supply energy of one write cycle
    parameter real I_HOLD_NA    = -1.0,  // array hold current, VGND settled
    parameter real T_SETTLE_US  = -1.0   // HOLD rise to VGND at 90 % of its hold level
) (
    input  wire        VDD,
    input  wire        VSS,
    input  wire        CLK,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire        WE,
    input  wire        HOLD,
    input  wire        TEST,
    output wire [15:0] Q,
    output wire        PASS
);

    // Supply of the parameter set, used for the hold energy
    localparam real VDD_V = 1.8;

    localparam real LN10          = 2.302585092994046;
    localparam real T_SETTLE_NS   = T_SETTLE_US * 1000.0;
    localparam real TAU_SETTLE_NS = T_SETTLE_NS / LN10;

    // ------------------------------------------------------------------------
    // Parameter check
    // ------------------------------------------------------------------------
    task automatic require_set(input string name, input real value);
        if (value < 0.0)
            $fatal(1, "hutbit_model: %m: parameter %s = %g is negative or was never set",
                   name, value);
    endtask

    initial begin
        require_set("T_CLK_WL_NS",  T_CLK_WL_NS);
        require_set("T_WL_Q_NS",    T_WL_Q_NS);
        require_set("T_WL_FALL_NS", T_WL_FALL_NS);
        require_set("T_WAKE_NS",    T_WAKE_NS);
        require_set("T_WRITE_NS",   T_WRITE_NS);
        require_set("E_READ_PJ",    E_READ_PJ);
        require_set("E_WRITE_PJ",   E_WRITE_PJ);
        require_set("I_HOLD_NA",    I_HOLD_NA);
        require_set("T_SETTLE_US",  T_SETTLE_US);
    end

    // ------------------------------------------------------------------------
    // Test mux and self-test
    // ------------------------------------------------------------------------
    // The model's self-test rail is up at once, so power-good follows TEST.
    wire [3:0]  bist_a;
    wire [15:0] bist_d;
    wire        bist_we;
    wire        bist_hold;
    wire        bist_pass;
    wire        test_clk;
    wire        test_clear_n;
    wire        test_select;
    wire        test_pass;
    wire        test_enable;

    hb_testctl control (
        .clk        (CLK),
        .test       (TEST),
        .power_good (1'b1),
        .bist_pass  (bist_pass),
        .ten        (test_enable),
        .bist_clk   (test_clk),
        .clear_n    (test_clear_n),
        .select     (test_select),
        .pass       (test_pass)
    );

    hb_bist bist (
        .clk  (test_clk),
        .test (test_clear_n),
        .q    (Q),
        .a    (bist_a),
        .d    (bist_d),
        .we   (bist_we),
        .hold (bist_hold),
        .pass (bist_pass)
    );

    wire [3:0]  core_a    = test_select ? bist_a    : A;
    wire [15:0] core_d    = test_select ? bist_d    : D;
    wire        core_we   = test_select ? bist_we   : WE;
    wire        core_hold = test_select ? bist_hold : HOLD;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    logic [15:0] memory [16];
    logic [15:0] q_latch = 'x;

    wire supply_good = (VDD === 1'b1) && (VSS === 1'b0);

    assign Q    = supply_good ? q_latch   : 'x;
    assign PASS = supply_good ? test_pass : 1'bx;

    // cycle bookkeeping
    int  read_count      = 0;
    int  write_count     = 0;
    int  hold_count      = 0;
    int  wake_violations = 0;
    real fall_time       = -1.0e30;

    // hold and VGND
    bit  in_hold           = 1'b0;
    bit  vgnd_reached_hold = 1'b0;
    real hold_start        = -1.0e30;
    real wake_start        = -1.0e30;
    real vgnd_at_wake      = 0.0;

    // energy
    real energy_access_pj = 0.0;
    real energy_hold_pj   = 0.0;

    // readable figures, renewed at every CLK edge outside hold and at each hold
    // change; in hold CLK is ignored, so energy_now() and vgnd_level() give them
    real energy_pj     = 0.0;
    real vgnd_fraction = 0.0;

    // CLK as the core sees it: held low in hold, where it does nothing
    wire clk_run = CLK & !in_hold;

    // ------------------------------------------------------------------------
    // VGND and energy
    // ------------------------------------------------------------------------
    // In hold VGND rises as 1 - exp(-t/tau). After HOLD falls the footers pull
    // it down, taken here as a straight line that reaches VSS at T_WAKE_NS.
    function automatic real vgnd_level();
        real since;
        if (in_hold) begin
            since = $realtime - hold_start;
            return 1.0 - $exp(-since / TAU_SETTLE_NS);
        end
        since = $realtime - wake_start;
        if (since >= T_WAKE_NS) return 0.0;
        return vgnd_at_wake * (1.0 - since / T_WAKE_NS);
    endfunction

    // The charge that lifts VGND at hold entry is left out: the array is
    // taken to draw its settled current over the whole hold.
    function automatic real hold_energy_pj(input real duration_ns);
        return I_HOLD_NA * VDD_V * duration_ns * 1.0e-6;
    endfunction

    function automatic real energy_now();
        real running;
        running = in_hold ? hold_energy_pj($realtime - hold_start) : 0.0;
        return energy_access_pj + energy_hold_pj + running;
    endfunction

    always @(clk_run or in_hold) begin
        energy_pj     = energy_now();
        vgnd_fraction = vgnd_level();
    end

    // ------------------------------------------------------------------------
    // Supply
    // ------------------------------------------------------------------------
    task automatic lose_contents();
        for (int word = 0; word < 16; word++) memory[word] = 'x;
        q_latch = 'x;
    endtask

    always @(negedge supply_good) lose_contents();

    // ------------------------------------------------------------------------
    // Hold
    // ------------------------------------------------------------------------
    task automatic mark_settled(input int hold_id);
        #(T_SETTLE_NS);
        if (in_hold && hold_count == hold_id) vgnd_reached_hold = 1'b1;
    endtask

    task automatic enter_hold();
        in_hold           = 1'b1;
        hold_start        = $realtime;
        vgnd_reached_hold = 1'b0;
        hold_count++;
        fork
            mark_settled(hold_count);
        join_none
    endtask

    task automatic leave_hold();
        real duration_ns;
        duration_ns    = $realtime - hold_start;
        vgnd_at_wake   = vgnd_level();
        energy_hold_pj = energy_hold_pj + hold_energy_pj(duration_ns);
        in_hold        = 1'b0;
        wake_start     = $realtime;
        if (!vgnd_reached_hold)
            $display("hutbit_model: %m: note: hold of %0.3f us ended with VGND at %0.1f %% of its hold level (%0.1f us to reach 90 %%)",
                     duration_ns / 1000.0, vgnd_at_wake * 100.0, T_SETTLE_US);
    endtask

    // HOLD counts only while CLK is low, and CLK is ignored in hold.
    always @(core_hold or clk_run) begin
        if (!in_hold && core_hold === 1'b1 && CLK === 1'b0) enter_hold();
        else if (in_hold && core_hold !== 1'b1)             leave_hold();
    end

    // ------------------------------------------------------------------------
    // Access cycle
    // ------------------------------------------------------------------------
    // Q goes unknown when the read wordline reaches the cell and takes the
    // word T_WL_Q_NS later. A later read that has started takes Q over.
    task automatic read_cycle(input int read_id, input logic [3:0] address,
                              input bit unknown);
        logic [15:0] word;
        #(T_CLK_WL_NS);
        if (read_id != read_count || !supply_good) return;
        q_latch = 'x;
        word    = (unknown || $isunknown(address)) ? 'x : memory[address];
        #(T_WL_Q_NS);
        if (read_id != read_count || !supply_good) return;
        q_latch = word;
    endtask

    // The write wordline is up from rise + T_CLK_WL_NS to fall + T_WL_FALL_NS,
    // and the cell flips T_WRITE_NS after it rises. With a CLK high phase
    // shorter than T_CLK_WL_NS + T_WRITE_NS - T_WL_FALL_NS, every bit that
    // had to change is left unknown.
    task automatic write_cycle(input logic [3:0] address, input logic [15:0] data,
                               input bit unknown);
        real rise;
        bit  wordline_up;
        rise = $realtime;
        #(T_CLK_WL_NS + T_WRITE_NS);
        if (!supply_good) return;
        wordline_up = (fall_time < rise) || (fall_time + T_WL_FALL_NS >= $realtime);

        if ($isunknown(address)) begin
            for (int word = 0; word < 16; word++) disturb(word, data);
        end else if (unknown) begin
            memory[address] = 'x;
        end else if (wordline_up) begin
            memory[address] = data;
        end else begin
            disturb(address, data);
        end
    endtask

    task automatic disturb(input int word, input logic [15:0] data);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (memory[word][bit_index] !== data[bit_index]) memory[word][bit_index] = 1'bx;
    endtask

    // An access within T_WAKE_NS of HOLD falling runs on a raised VGND, and
    // an unknown WE or HOLD may have started either kind of access.
    task automatic start_access();
        bit early;
        bit unknown;
        early   = ($realtime - wake_start) < T_WAKE_NS;
        unknown = $isunknown(core_we) || $isunknown(core_hold);
        if (early) begin
            wake_violations++;
            $display("hutbit_model: %m: access %0.3f ns after HOLD fell, under T_WAKE_NS = %0.3f ns",
                     $realtime - wake_start, T_WAKE_NS);
        end

        if (core_we === 1'b1 || unknown) begin
            write_count++;
            energy_access_pj = energy_access_pj + E_WRITE_PJ;
            fork
                write_cycle(core_a, unknown ? 16'bx : core_d, early);
            join_none
        end
        if (core_we === 1'b0 || unknown) begin
            read_count++;
            energy_access_pj = energy_access_pj + E_READ_PJ;
            fork
                read_cycle(read_count, core_a, early || unknown);
            join_none
        end
    endtask

    always @(posedge CLK)
        if (supply_good && !in_hold) start_access();

    always @(negedge CLK) fall_time = $realtime;

endmodule

`default_nettype wire
