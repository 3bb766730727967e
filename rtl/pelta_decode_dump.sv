// ---------------------------------------------------------------------------
// pelta_decode_dump.sv  Writes the decoder's outputs for every raw code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module pelta_decode_dump;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [10:0] code = '0;
    logic        lsbf;
    logic [3:0]  lsb;
    logic [16:0] tap;
    logic [7:0]  msb;
    logic [29:0] word;
    string       path;
    int          file;

    pelta_decoder dut (.clk, .rst_n, .load, .code, .lsbf, .lsb, .tap, .msb);

    assign word = {lsbf, lsb, tap, msb};

    always #50 clk = ~clk;

    initial begin
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table=FILE given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, "# raw code, {lsbf, lsb[3:0], tap[16:0], msb[7:0]} active high, as written by pelta_decode_dump.sv from rtl/pelta_decoder.sv");

        // Reset value
        #120 if ($isunknown(word))
            $fatal(1, "unknown output in reset");
        $fdisplay(file, "reset %b", word);
        rst_n = 1'b1;

        // Load each code and wait for the registered decode
        for (int value = 0; value < 2048; value++) begin
            @(negedge clk);
            code = value[10:0];
            load = 1'b1;
            @(negedge clk);
            load = 1'b0;
            @(negedge clk);
            if ($isunknown(word))
                $fatal(1, "unknown output for code %0d", value);
            $fdisplay(file, "%0d %b", value, word);
        end

        $fclose(file);
        $finish;
    end

endmodule
