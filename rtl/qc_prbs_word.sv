// qc_prbs_word: the next 64 bits of a PRBS after a state, bit 0 sent first, for
// one of three patterns (mode):
//   0  PRBS7   x^7 + x^6 + 1     b[n] = b[n-6]  XOR b[n-7]    period 127
//   1  PRBS15  x^15 + x^14 + 1   b[n] = b[n-14] XOR b[n-15]   period 32,767
//   2  PRBS31  x^31 + x^28 + 1   b[n] = b[n-28] XOR b[n-31]   period 2,147,483,647
//   3  taken as 0 (the register block refuses it)
// The bits are sent as the recurrence gives them, not inverted (no compliance with
// a test-pattern standard is claimed).
//
// The 31-bit state holds the 31 bits before the word: state[0] is the most recent
// bit b[-1], state[30] the oldest b[-31] (the seed convention of prbs7() in
// benches/lanemeas.py, widened). PRBS7 reads only state[6:0] and PRBS15 only
// state[14:0]; the bits above are the older bits shifted along. From the all-ones
// state PRBS7 starts 0000001 0000011 0000101 0001111 ... as before the widening,
// PRBS15 with 14 zeros and PRBS31 with 28 zeros.
// Each pattern has its own unrolled network and the mode picks among the three
// results, so no choice sits inside the 64-step chain.
// It gives the next 64 bits and the state after them (combinational).

module qc_prbs_word (
    input  logic [1:0]  mode,
    input  logic [30:0] state,
    output logic [63:0] bits,
    output logic [30:0] next_state
);
    // {state after, 64 bits} of pattern m after state st; m is a constant at each call
    function automatic logic [94:0] after(input logic [30:0] st, input logic [1:0] m);
        logic [30:0] s;
        logic [63:0] w;
        logic        b;
        s = st;
        for (int n = 0; n < 64; n++) begin
            case (m)
                2'd1:    b = s[13] ^ s[14];   // b[n-14] XOR b[n-15]
                2'd2:    b = s[27] ^ s[30];   // b[n-28] XOR b[n-31]
                default: b = s[5] ^ s[6];     // b[n-6] XOR b[n-7]
            endcase
            w[n] = b;
            s    = {s[29:0], b};
        end
        after = {s, w};
    endfunction

    logic [94:0] r7, r15, r31;
    assign r7  = after(state, 2'd0);
    assign r15 = after(state, 2'd1);
    assign r31 = after(state, 2'd2);

    always_comb begin
        case (mode)
            2'd1:    {next_state, bits} = r15;
            2'd2:    {next_state, bits} = r31;
            default: {next_state, bits} = r7;
        endcase
    end
endmodule
