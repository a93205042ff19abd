// ----------------------------------------------------------------------------
// hb_bist.sv  March C- self-test controller for Hutbit
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module hb_bist #(
    parameter int HOLD_CYCLES_LOG2 = 18  // hold element length, 2^18 clk cycles
) (
    input  logic        clk,
    input  logic        test,
    input  logic [15:0] q,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        we,
    output logic        hold,
    output logic        pass
);

    // March elements
    localparam logic [2:0] FILL    = 3'd0;  // {w0}
    localparam logic [2:0] UP_01   = 3'd1;  // up(r0,w1)
    localparam logic [2:0] RETAIN  = 3'd2;  // hold
    localparam logic [2:0] UP_10   = 3'd3;  // up(r1,w0)
    localparam logic [2:0] DOWN_01 = 3'd4;  // down(r0,w1)
    localparam logic [2:0] DOWN_10 = 3'd5;  // down(r1,w0)
    localparam logic [2:0] CHECK   = 3'd6;  // {r0}
    localparam logic [2:0] DONE    = 3'd7;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // TEST low clears both stages at once. The release passes through both
    // stages on falling edges, so every register leaves reset on one edge.
    logic [1:0] sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge test) begin
        if (!test) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [2:0]  element;
    logic [3:0]  address;
    logic        phase;     // 0 read, 1 write in two-operation elements
    logic [HOLD_CYCLES_LOG2-1:0] count;

    logic        paired;    // element reads then writes each word
    logic        descending;
    logic        read_value;
    logic        write_value;
    logic        is_read;
    logic        is_write;
    logic        word_done;
    logic        last_word;
    logic [2:0]  next_element;

    always_comb begin
        paired      = (element == UP_01) || (element == UP_10) ||
                      (element == DOWN_01) || (element == DOWN_10);
        descending  = (element == DOWN_01) || (element == DOWN_10);
        read_value  = (element == UP_10) || (element == DOWN_10);
        write_value = (element == UP_01) || (element == DOWN_01);
        is_read     = (paired && !phase) || (element == CHECK);
        is_write    = (paired && phase) || (element == FILL);
        word_done   = (paired && phase) || (element == FILL) || (element == CHECK);
        last_word   = descending ? (address == 4'd0) : (address == 4'd15);
        next_element = element + 3'd1;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            element <= FILL;
            address <= 4'd0;
            phase   <= 1'b0;
            count   <= '0;
        end else if (element == RETAIN) begin
            count <= count + 1'b1;
            if (&count) element <= next_element;
        end else if (element != DONE) begin
            if (paired) phase <= !phase;
            if (word_done) begin
                if (last_word) begin
                    element <= next_element;
                    address <= (next_element == DOWN_01 || next_element == DOWN_10) ? 4'd15 : 4'd0;
                end else begin
                    address <= descending ? address - 4'd1 : address + 4'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Memory pins
    // ------------------------------------------------------------------------
    // Every pin comes straight from a register launched on the falling edge,
    // so the memory sees it stable through the next rising edge.
    logic data;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            a    <= 4'd0;
            we   <= 1'b0;
            hold <= 1'b0;
            data <= 1'b0;
        end else begin
            a    <= (element == RETAIN || element == DONE) ? 4'd0 : address;
            we   <= is_write;
            hold <= (element == RETAIN);
            if (is_write) data <= write_value;
        end
    end

    assign d = {16{data}};

    // ------------------------------------------------------------------------
    // Compare pipeline
    // ------------------------------------------------------------------------
    // q is sampled on the falling edge after its read and compared one cycle
    // later, because it settles only 2 ns ahead of that edge.
    logic        launched_read, launched_value, launched_last;
    logic        sampled_read, sampled_value, sampled_last;
    logic [15:0] sample;
    logic        mismatch;
    logic        failed;

    assign mismatch = sampled_read && (sample != {16{sampled_value}});

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            launched_read  <= 1'b0;
            launched_value <= 1'b0;
            launched_last  <= 1'b0;
            sampled_read   <= 1'b0;
            sampled_value  <= 1'b0;
            sampled_last   <= 1'b0;
            sample         <= 16'd0;
            failed         <= 1'b0;
            pass           <= 1'b0;
        end else begin
            launched_read  <= is_read;
            launched_value <= read_value;
            launched_last  <= (element == CHECK) && last_word;
            sampled_read   <= launched_read;
            sampled_value  <= launched_value;
            sampled_last   <= launched_last;
            sample         <= q;
            if (mismatch) failed <= 1'b1;
            if (sampled_last && !failed && !mismatch) pass <= 1'b1;
        end
    end

endmodule

`default_nettype wire
