// ---------------------------------------------------------------------------
// pelta_decoder_tb.sv  Self-checking bench of the segment decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module pelta_decoder_tb;

    import pelta_decoder_ref::expected_word;

    localparam int CODES      = 2048;
    localparam int HALF_CYCLE = 500;
    // Four edges a code, the burst and a few for reset; the bench stops itself past this
    localparam int MAX_EDGES  = 4 * CODES + 32;
    localparam int BURST      = 6;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        load  = 1'b0;
    logic [10:0] code  = '0;
    logic        lsbf;
    logic [3:0]  lsb;
    logic [16:0] tap;
    logic [7:0]  msb;
    logic [29:0] word;

    int codes_done = 0;
    int checks     = 0;
    int failures   = 0;
    int edges      = 0;

    pelta_decoder dut (.clk, .rst_n, .load, .code, .lsbf, .lsb, .tap, .msb);

    assign word = {lsbf, lsb, tap, msb};

    always #HALF_CYCLE clk = ~clk;

    always @(posedge clk) begin
        edges++;
        if (edges > MAX_EDGES)
            $fatal(1, "bench ran past %0d clock edges", MAX_EDGES);
    end

    // Codes loaded on consecutive edges
    function automatic logic [10:0] burst_code(input int index);
        case (index)
            0:       return 11'd0;
            1:       return 11'd2047;
            2:       return 11'd1365;
            3:       return 11'd682;
            4:       return 11'd31;
            default: return 11'd1984;
        endcase
    endfunction

    // Outputs against the reference; an unknown bit never matches
    task automatic check(input string what, input logic [10:0] expected_code);
        logic [29:0] expected;
        expected = expected_word(expected_code);
        checks++;
        if (word !== expected) begin
            failures++;
            if (failures <= 20)
                $display("mismatch: %s, code %0d: word %b, expected %b", what, expected_code, word, expected);
        end
    endtask

    initial begin
        logic [10:0] held;

        // Reset to the decode of code 0
        repeat (2) @(negedge clk);
        check("in reset", 11'd0);
        rst_n = 1'b1;
        held  = 11'd0;

        // Every raw code through LOAD
        for (int value = 0; value < CODES; value++) begin
            @(negedge clk);
            code = value[10:0];
            load = 1'b1;

            // The loading edge still shows the previous code
            @(negedge clk);
            check("one edge after LOAD", held);
            load = 1'b0;
            code = ~value[10:0];

            // The decode appears on the second edge
            @(negedge clk);
            check("two edges after LOAD", value[10:0]);
            code = value[10:0] ^ 11'b101_0101_0101;

            // A new CODE with LOAD low stays out
            @(negedge clk);
            check("CODE changed, LOAD low", value[10:0]);
            held = value[10:0];
            codes_done++;
        end

        // Last changed CODE must not show one edge later either
        @(negedge clk);
        check("CODE changed, LOAD low", held);

        // LOAD held high, a new code every edge
        for (int index = 0; index < BURST; index++) begin
            code = burst_code(index);
            load = 1'b1;
            @(negedge clk);
            check("burst, one edge after LOAD", index == 0 ? held : burst_code(index - 1));
        end
        load = 1'b0;
        @(negedge clk);
        check("burst, two edges after LOAD", burst_code(BURST - 1));

        $display("SUMMARY pelta_decoder_tb codes=%0d checks=%0d failures=%0d", codes_done, checks, failures);
        $finish;
    end

endmodule
