// ----------------------------------------------------------------------------
// hb_bist.sv  March C- self-test with a checkerboard tail, for Hutbit
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module hb_bist #(
    // Each hold lasts 2^20 CLK cycles, 21 ms at 50 MHz: twice the slowest VGND
    // settling (ss, 1.62 V, 27 C, to within 10 mV) that the bist_hold_settle row takes.
    parameter int HOLD_CYCLES_LOG2 = 20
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

    // March elements, then the checkerboard tail
    // CB is 0x5555 in even words and 0xAAAA in odd words, so each bit's neighbours
    // in its word and its column hold the other value. In the tail every cell holds
    // its CB value once and its ~CB value once, and the write of ~CB over CB moves
    // every bit against its neighbour in the word.
    localparam logic [3:0] FILL     = 4'd0;   // {w0}
    localparam logic [3:0] UP_01    = 4'd1;   // up(r0,w1)
    localparam logic [3:0] RETAIN   = 4'd2;   // hold
    localparam logic [3:0] UP_10    = 4'd3;   // up(r1,w0)
    localparam logic [3:0] DOWN_01  = 4'd4;   // down(r0,w1)
    localparam logic [3:0] DOWN_10  = 4'd5;   // down(r1,w0)
    localparam logic [3:0] CHECK    = 4'd6;   // {r0}
    localparam logic [3:0] CB_FILL  = 4'd7;   // {w CB}
    localparam logic [3:0] CB_HOLD  = 4'd8;   // hold
    localparam logic [3:0] CB_SWAP  = 4'd9;   // {r CB, w ~CB}
    localparam logic [3:0] INV_HOLD = 4'd10;  // hold
    localparam logic [3:0] INV_READ = 4'd11;  // {r ~CB}
    localparam logic [3:0] DONE     = 4'd12;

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
    logic [3:0]  element;
    logic [3:0]  address;
    logic        phase;     // 0 read, 1 write in two-operation elements
    logic [HOLD_CYCLES_LOG2-1:0] count;

    logic        paired;    // element reads then writes each word
    logic        holding;   // element is a hold
    logic        descending;
    logic        tail_cb;   // element writes or reads CB or ~CB
    logic        read_value;   // solid value read, or 1 for ~CB
    logic        write_value;  // solid value written, or 1 for ~CB
    logic        is_read;
    logic        is_write;
    logic        word_done;
    logic        last_word;
    logic [3:0]  next_element;

    always_comb begin
        paired      = (element == UP_01) || (element == UP_10) ||
                      (element == DOWN_01) || (element == DOWN_10) || (element == CB_SWAP);
        holding     = (element == RETAIN) || (element == CB_HOLD) || (element == INV_HOLD);
        descending  = (element == DOWN_01) || (element == DOWN_10);
        tail_cb     = (element == CB_FILL) || (element == CB_SWAP) || (element == INV_READ);
        read_value  = (element == UP_10) || (element == DOWN_10) || (element == INV_READ);
        write_value = (element == UP_01) || (element == DOWN_01) || (element == CB_SWAP);
        is_read     = (paired && !phase) || (element == CHECK) || (element == INV_READ);
        is_write    = (paired && phase) || (element == FILL) || (element == CB_FILL);
        word_done   = (paired && phase) || (element == FILL) || (element == CHECK) ||
                      (element == CB_FILL) || (element == INV_READ);
        last_word   = descending ? (address == 4'd0) : (address == 4'd15);
        next_element = element + 4'd1;
    end

    // The two values of a word's even and odd bits: solid, CB (1 in even bits of
    // even words) or ~CB.
    function automatic logic [1:0] pattern(input logic check, input logic value,
                                           input logic odd_word);
        if (check) pattern = {odd_word ^ value, !(odd_word ^ value)};  // {odd bits, even bits}
        else       pattern = {value, value};
    endfunction

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            element <= FILL;
            address <= 4'd0;
            phase   <= 1'b0;
            count   <= '0;
        end else if (holding) begin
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
    logic [1:0] data;   // {odd bits, even bits} of the word written

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            a    <= 4'd0;
            we   <= 1'b0;
            hold <= 1'b0;
            data <= 2'b00;
        end else begin
            a    <= (holding || element == DONE) ? 4'd0 : address;
            we   <= is_write;
            hold <= holding;
            if (is_write) data <= pattern(tail_cb, write_value, address[0]);
        end
    end

    assign d = {8{data}};

    // ------------------------------------------------------------------------
    // Compare pipeline
    // ------------------------------------------------------------------------
    // q is sampled on the falling edge after its read and compared one cycle
    // later, because it settles only 2 ns ahead of that edge.
    logic        launched_read, launched_last;
    logic        sampled_read, sampled_last;
    logic [1:0]  launched_value, sampled_value;   // {odd bits, even bits} expected
    logic [15:0] sample;
    logic        mismatch;
    logic        failed;

    assign mismatch = sampled_read && (sample != {8{sampled_value}});

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            launched_read  <= 1'b0;
            launched_value <= 2'b00;
            launched_last  <= 1'b0;
            sampled_read   <= 1'b0;
            sampled_value  <= 2'b00;
            sampled_last   <= 1'b0;
            sample         <= 16'd0;
            failed         <= 1'b0;
            pass           <= 1'b0;
        end else begin
            launched_read  <= is_read;
            launched_value <= pattern(tail_cb, read_value, address[0]);
            launched_last  <= (element == INV_READ) && last_word;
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
