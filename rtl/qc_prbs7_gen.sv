// qc_prbs7_gen: the generator. While `on` is low it waits at the seed 7'h7F;
// each wclk cycle with `on` high gives the next 64 bits of the sequence.
module qc_prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        on,
    output logic [63:0] word
);
    logic [6:0] state, next_state;
    qc_prbs7_word u_w (.state, .bits(word), .next_state);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)   state <= 7'h7F;
        else if (!on) state <= 7'h7F;
        else          state <= next_state;
    end
endmodule

