// qc_prbs7_word: the next 64 bits of PRBS7 (x^7 + x^6 + 1) after a state, bit 0 sent first.
//
// b[n] = b[n-6] XOR b[n-7]. The 7-bit state holds the seven bits before the
// word: state[0] is the most recent bit b[-1], state[6] the oldest b[-7] (the
// seed convention of prbs7() in benches/lanemeas.py). From state 7'h7F the
// sequence starts 0000001 0000011 0000101 0001111 ..., period 127.
// It gives the next 64 bits and the state after them (combinational).

module qc_prbs7_word (
    input  logic [6:0]  state,
    output logic [63:0] bits,
    output logic [6:0]  next_state
);
    logic [6:0] s;
    logic       b;
    always_comb begin
        s = state;
        for (int n = 0; n < 64; n++) begin
            b       = s[5] ^ s[6];      // b[n-6] XOR b[n-7]
            bits[n] = b;
            s       = {s[5:0], b};
        end
        next_state = s;
    end
endmodule

