// qc_prbs_gen: the pattern generator, PRBS7, PRBS15 or PRBS31 by `mode`
// (qc_prbs_word). While `on` is low it waits at the all-ones seed; each wclk cycle
// with `on` high gives the next 64 bits of the chosen sequence. With mode 0 the
// stream is the PRBS7 of the earlier 7-bit generator, bit for bit (its seed 7'h7F
// is the low end of the all-ones state). A mode chosen together with `on` (one
// CTRL write) starts that pattern from the seed. A mode changed while on goes on
// from the last 31 bits sent; where the bits the new pattern reads are all zero
// (PRBS31 has runs of up to 30 zeros, PRBS15 up to 14), that word is all zero and
// the state is loaded with the seed at the next edge, so the generator never stays
// stuck at zero.
module qc_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        on,
    input  logic [1:0]  mode,        // 0 PRBS7, 1 PRBS15, 2 PRBS31
    output logic [63:0] word
);
    localparam logic [30:0] SEED = '1;
    logic [30:0] state, next_state;
    logic        zero;               // the bits the pattern reads are all zero
    qc_prbs_word u_w (.mode, .state, .bits(word), .next_state);
    always_comb begin
        case (mode)
            2'd1:    zero = (state[14:0] == '0);
            2'd2:    zero = (state == '0);
            default: zero = (state[6:0] == '0);
        endcase
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)           state <= SEED;
        else if (!on || zero) state <= SEED;
        else                  state <= next_state;
    end
endmodule
