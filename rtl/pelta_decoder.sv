// ---------------------------------------------------------------------------
// pelta_decoder.sv  Raw code register and segment decode
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The outputs are declared in control word order, most significant first,
// because d_cosim bridges a module's ports in declaration order, each vector
// from its top bit down. Bench bridge node driveN then carries word bit N.
module pelta_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [10:0] code,
    output logic        lsbf,
    output logic [3:0]  lsb,
    output logic [16:0] tap,
    output logic [7:0]  msb
);

    // Control word, active high
    //   [7:0]   msb   one-hot segment m
    //   [24:8]  tap   taps i and i+1
    //   [28:25] lsb   group j on CB when k[j] ^ i[0]
    //   [29]    lsbf  fixed unit on CB when i[0]
    function automatic logic [29:0] decode(input logic [10:0] raw);
        logic [2:0]  m;
        logic [3:0]  i;
        logic [3:0]  k;
        logic [7:0]  msb_sel;
        logic [16:0] isb_tap;
        m = raw[10:8];
        i = raw[7:4];
        k = raw[3:0];
        msb_sel = 8'd1 << m;
        isb_tap = 17'd3 << i;
        decode = {i[0], k ^ {4{i[0]}}, isb_tap, msb_sel};
    endfunction

    logic [10:0] code_q;

    // Code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else if (load)
            code_q <= code;
    end

    // Registered decode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {lsbf, lsb, tap, msb} <= decode(11'd0);
        else
            {lsbf, lsb, tap, msb} <= decode(code_q);
    end

endmodule
