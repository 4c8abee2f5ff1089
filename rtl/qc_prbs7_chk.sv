// qc_prbs7_chk: checker of a looped-back PRBS7 word stream (64 bits a cycle,
// bit 0 first). It seeds itself from a received word (its last seven bits),
// locks when the next word equals the prediction, and then runs free, counting
// every bit that differs from the prediction (saturating at 16'hFFFF). A word
// with 32 or more errors drops the lock (the stream is not PRBS7 or has slipped);
// its errors are still counted. A zero seed (all-zero input) never locks.
module qc_prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        clear,
    input  logic [63:0] rx,          // registered received word
    output logic        locked,
    output logic [15:0] errors
);
    logic [6:0]  state, next_state;
    logic        seeded;
    logic [63:0] pred;
    logic [6:0]  nerr;
    qc_prbs7_word u_w (.state, .bits(pred), .next_state);

    always_comb begin
        nerr = '0;
        for (int n = 0; n < 64; n++) nerr = nerr + 7'(pred[n] ^ rx[n]);
    end

    logic [6:0]  rx_seed;
    assign rx_seed = {rx[57], rx[58], rx[59], rx[60], rx[61], rx[62], rx[63]};

    logic [16:0] sum;
    assign sum = 17'(errors) + 17'(nerr);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= 7'h7F;
            seeded <= 1'b0;
            locked <= 1'b0;
            errors <= '0;
        end else if (clear || !en) begin
            state  <= 7'h7F;
            seeded <= 1'b0;
            locked <= 1'b0;
            if (clear) errors <= '0;
        end else if (!locked) begin
            // seed from this word; lock if it was the prediction from the last one
            if (seeded && nerr == 7'd0) locked <= 1'b1;
            state  <= rx_seed;
            seeded <= (rx_seed != 7'd0);
        end else begin
            errors <= sum[16] ? 16'hFFFF : sum[15:0];
            state  <= next_state;
            if (nerr >= 7'd32) begin
                locked <= 1'b0;
                seeded <= 1'b0;
            end
        end
    end
endmodule
