// qc_prbs7_chk: checker of a looped-back PRBS7 word stream (64 bits a cycle,
// bit 0 first). It seeds itself from a received word (its last seven bits),
// locks when the next word equals the prediction, and then runs free, counting
// every bit that differs from the prediction (saturating at 16'hFFFF). A word
// with 32 or more errors drops the lock (the stream is not PRBS7 or has slipped);
// its errors are still counted. A zero seed (all-zero input) never locks.
//
// Timing: the prediction for the word now at rx is a register (pred), loaded with
// the 64 bits that follow its new state: the seed 7'h7F, the seed taken from rx,
// or the last seven bits of pred itself, which are the state after it. So the XOR
// network of the sequence is never in series with the error count, and the count
// is a balanced tree of additions (six levels) rather than a chain of 64. The
// count of a word is registered (nerr_q) and added to errors in the next cycle, so
// errors (CHK_ERR) shows a word's bit errors one wclk cycle after the word. The
// lock is dropped from that registered count too (drop, in the cycle after a word
// with 32 or more errors): the lock register stays high that one cycle, but
// locked (the output) and the next step are as if it had fallen, so the checker
// behaves as before, cycle for cycle, except for the count's latency. With
// the state computed first, the count as a chain and the sum in the same cycle,
// the path to errors was 1.0 ns longer than a wclk cycle at the slow corner; with
// the first two changes alone it was still 0.02 ns short after the clock tree,
// and with the third 0.04 ns short to the lock decision in global routing
// (docs/failures/flow-timing.md).
module qc_prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        clear,
    input  logic [63:0] rx,          // registered received word
    output logic        locked,      // high while locked (lock_r, unless just dropped)
    output logic [15:0] errors
);
    // the 64 bits of PRBS7 (x^7 + x^6 + 1) after a state, the rule of qc_prbs7_word:
    // b[n] = b[n-6] XOR b[n-7]; st[0] is the most recent bit, st[6] the oldest
    function automatic logic [63:0] prbs7_after(input logic [6:0] st);
        logic [6:0] s;
        logic       b;
        s = st;
        for (int n = 0; n < 64; n++) begin
            b              = s[5] ^ s[6];
            prbs7_after[n] = b;
            s              = {s[5:0], b};
        end
    endfunction
    localparam logic [63:0] PRED_7F = prbs7_after(7'h7F);   // after the seed 7'h7F

    logic [63:0] pred;           // prediction for the word at rx
    logic        seeded;
    logic [6:0]  nerr;

    logic [6:0]  rx_seed, pred_state;
    assign rx_seed    = {rx[57], rx[58], rx[59], rx[60], rx[61], rx[62], rx[63]};
    assign pred_state = {pred[57], pred[58], pred[59], pred[60], pred[61], pred[62], pred[63]};

    // nerr: the number of bits that differ, summed in pairs, pairs of pairs, ...
    logic [63:0] diff;
    logic [1:0]  c2  [32];
    logic [2:0]  c4  [16];
    logic [3:0]  c8  [8];
    logic [4:0]  c16 [4];
    logic [5:0]  c32 [2];
    assign diff = pred ^ rx;
    always_comb begin
        for (int i = 0; i < 32; i++) c2[i]  = 2'(diff[2*i]) + 2'(diff[2*i+1]);
        for (int i = 0; i < 16; i++) c4[i]  = 3'(c2[2*i])   + 3'(c2[2*i+1]);
        for (int i = 0; i < 8; i++)  c8[i]  = 4'(c4[2*i])   + 4'(c4[2*i+1]);
        for (int i = 0; i < 4; i++)  c16[i] = 5'(c8[2*i])   + 5'(c8[2*i+1]);
        for (int i = 0; i < 2; i++)  c32[i] = 6'(c16[2*i])  + 6'(c16[2*i+1]);
        nerr = 7'(c32[0]) + 7'(c32[1]);
    end

    // nerr_q: the errors of the last word counted while locked, added to errors in
    // the cycle after it (add_q high); a clear drops it, as it clears errors.
    logic [6:0]  nerr_q;
    logic        add_q;
    logic [16:0] sum;
    assign sum = 17'(errors) + 17'(nerr_q);

    // lock_r: the lock register; drop: the word counted last cycle had 32 or more
    // errors, so the lock is lost now (and the seed with it).
    logic lock_r, drop, seeded_now;
    assign drop       = add_q && (nerr_q >= 7'd32);
    assign locked     = lock_r && !drop;
    assign seeded_now = seeded && !drop;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pred   <= PRED_7F;
            seeded <= 1'b0;
            lock_r <= 1'b0;
            errors <= '0;
            nerr_q <= '0;
            add_q  <= 1'b0;
        end else begin
            add_q <= 1'b0;
            if (add_q) errors <= sum[16] ? 16'hFFFF : sum[15:0];
            if (clear || !en) begin
                pred   <= PRED_7F;
                seeded <= 1'b0;
                lock_r <= 1'b0;
                if (clear) errors <= '0;
            end else if (!locked) begin
                // seed from this word; lock if it was the prediction from the last one
                lock_r <= seeded_now && nerr == 7'd0;
                pred   <= prbs7_after(rx_seed);
                seeded <= (rx_seed != 7'd0);
            end else begin
                nerr_q <= nerr;
                add_q  <= 1'b1;
                pred   <= prbs7_after(pred_state);
            end
        end
    end
endmodule
