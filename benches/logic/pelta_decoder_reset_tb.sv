// ---------------------------------------------------------------------------
// pelta_decoder_reset_tb.sv  Decoder reset with unknown inputs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module pelta_decoder_reset_tb;

    import pelta_decoder_ref::expected_word;

    localparam int HALF_CYCLE = 500;
    localparam int MAX_EDGES  = 64;
    localparam logic [10:0] LOADED = 11'b110_1101_0011;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        load  = 1'bx;
    logic [10:0] code  = 'x;
    logic        lsbf;
    logic [3:0]  lsb;
    logic [16:0] tap;
    logic [7:0]  msb;
    logic [29:0] word;

    int checks          = 0;
    int unknown_outputs = 0;
    int failures        = 0;
    int edges           = 0;

    pelta_decoder dut (.clk, .rst_n, .load, .code, .lsbf, .lsb, .tap, .msb);

    assign word = {lsbf, lsb, tap, msb};

    always #HALF_CYCLE clk = ~clk;

    always @(posedge clk) begin
        edges++;
        if (edges > MAX_EDGES)
            $fatal(1, "bench ran past %0d clock edges", MAX_EDGES);
    end

    // Unknown or floating output bits, then the value
    task automatic check(input string what, input logic [10:0] expected_code);
        logic [29:0] expected;
        int          unknown;
        expected = expected_word(expected_code);
        unknown  = 0;
        for (int index = 0; index < 30; index++)
            if (word[index] !== 1'b0 && word[index] !== 1'b1)
                unknown++;
        checks++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("unknown: %s: %0d output bits unknown, word %b", what, unknown, word);
        else if (word !== expected) begin
            failures++;
            $display("mismatch: %s: word %b, expected %b", what, word, expected);
        end
    endtask

    initial begin
        // Clock running with CODE and LOAD unknown before reset
        repeat (3) @(negedge clk);

        // Reset asserted between edges; it acts at once
        #(HALF_CYCLE / 2) rst_n = 1'b0;
        #1 check("reset asserted", 11'd0);
        repeat (4) begin
            @(negedge clk);
            check("in reset", 11'd0);
        end

        // Released with LOAD low and CODE still unknown
        rst_n = 1'b1;
        load  = 1'b0;
        repeat (6) begin
            @(negedge clk);
            check("after reset, LOAD low", 11'd0);
        end

        // One code loaded, then CODE unknown again
        code = LOADED;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        code = 'x;
        check("one edge after LOAD", 11'd0);
        repeat (6) begin
            @(negedge clk);
            check("after LOAD", LOADED);
        end

        // Reset again while running, LOAD and CODE unknown
        load = 1'bx;
        #(HALF_CYCLE / 2) rst_n = 1'b0;
        #1 check("second reset asserted", 11'd0);
        @(negedge clk);
        check("in second reset", 11'd0);
        rst_n = 1'b1;
        load  = 1'b0;
        repeat (4) begin
            @(negedge clk);
            check("after second reset, LOAD low", 11'd0);
        end

        $display("SUMMARY pelta_decoder_reset_tb checks=%0d unknown_outputs=%0d failures=%0d", checks, unknown_outputs, failures);
        $finish;
    end

endmodule
