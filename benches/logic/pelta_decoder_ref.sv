// ---------------------------------------------------------------------------
// pelta_decoder_ref.sv  Reference control word for the decoder benches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

package pelta_decoder_ref;

    // Control word {lsbf, lsb, tap, msb} of raw code {m, i, k}, active high,
    // one output at a time. It is kept apart from the decoder's shift and
    // concatenation form so that a slip in one is not repeated in the other.
    function automatic logic [29:0] expected_word(input logic [10:0] raw);
        logic [2:0]  m;
        logic [3:0]  i;
        logic [3:0]  k;
        logic [29:0] active;
        m = raw[10:8];
        i = raw[7:4];
        k = raw[3:0];

        // msb, one-hot m
        for (int segment = 0; segment < 8; segment++)
            active[segment] = (segment == m);

        // tap, taps i and i+1
        for (int tap = 0; tap < 17; tap++)
            active[8 + tap] = (tap == i) || (tap == i + 1);

        // lsb, group j on CB when k[j] XOR i[0]
        for (int group = 0; group < 4; group++)
            active[25 + group] = k[group] ^ i[0];

        // lsbf, fixed unit on CB on odd ISB codes
        active[29] = i[0];

        return active;
    endfunction

endpackage
