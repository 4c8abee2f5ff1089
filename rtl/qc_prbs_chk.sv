// qc_prbs_chk: checker of a looped-back PRBS word stream (64 bits a cycle, bit 0
// first), PRBS7, PRBS15 or PRBS31 by `mode` (the recurrences of qc_prbs_word). It
// seeds itself from a received word (its last 7, 15 or 31 bits), locks when the
// next word equals the prediction, and then runs free, counting every bit that
// differs from the prediction (saturating at 16'hFFFF). A word with 32 or more
// errors drops the lock (the stream is not the chosen pattern or has slipped); its
// errors are still counted. A zero seed (the bits the pattern reads all zero) never
// locks. A change of mode drops the lock and reseeds, as `en` low does (the count
// is kept; `clear` clears it).
//
// Timing: the prediction for the word now at rx is a register (pred), loaded with
// the 64 bits that follow a state: the seed taken from rx, or the last 31 bits of
// pred itself, which are the state after it (two qc_prbs_word in parallel, the
// lock picking one result). So the XOR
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
module qc_prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        clear,
    input  logic [1:0]  mode,        // 0 PRBS7, 1 PRBS15, 2 PRBS31
    input  logic [63:0] rx,          // registered received word
    output logic        locked,      // high while locked (lock_r, unless just dropped)
    output logic [15:0] errors
);
    logic [63:0] pred;           // prediction for the word at rx (unused until seeded)
    logic        seeded;
    logic [6:0]  nerr;
    logic [1:0]  mode_q;         // the mode of the last cycle: a change reseeds

    // the states as qc_prbs_word takes them: [0] the most recent bit (bit 63 of the
    // word), [30] the oldest of the 31
    logic [30:0] rx_seed, pred_state;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [30:0] st_rx, st_self;     // the words' next states: not needed here
    /* verilator lint_on UNUSEDSIGNAL */
    logic [63:0] pred_rx, pred_self;
    logic        seed_ok;
    always_comb begin
        for (int i = 0; i < 31; i++) begin
            rx_seed[i]    = rx[63 - i];
            pred_state[i] = pred[63 - i];
        end
        case (mode)
            2'd1:    seed_ok = (rx_seed[14:0] != '0);
            2'd2:    seed_ok = (rx_seed != '0);
            default: seed_ok = (rx_seed[6:0] != '0);
        endcase
    end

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

    // the next prediction: after the seed from rx while not locked (u_rx), after
    // pred itself while locked (u_pred); both computed in parallel, the lock picks
    qc_prbs_word u_rx   (.mode, .state(rx_seed),    .bits(pred_rx),   .next_state(st_rx));
    qc_prbs_word u_pred (.mode, .state(pred_state), .bits(pred_self), .next_state(st_self));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pred   <= '0;
            seeded <= 1'b0;
            lock_r <= 1'b0;
            errors <= '0;
            nerr_q <= '0;
            add_q  <= 1'b0;
            mode_q <= '0;
        end else begin
            add_q  <= 1'b0;
            mode_q <= mode;
            if (add_q) errors <= sum[16] ? 16'hFFFF : sum[15:0];
            if (clear || !en || mode != mode_q) begin
                pred   <= '0;
                seeded <= 1'b0;
                lock_r <= 1'b0;
                if (clear) errors <= '0;
            end else if (!locked) begin
                // seed from this word; lock if it was the prediction from the last one
                lock_r <= seeded_now && nerr == 7'd0;
                pred   <= pred_rx;
                seeded <= seed_ok;
            end else begin
                nerr_q <= nerr;
                add_q  <= 1'b1;
                pred   <= pred_self;
            end
        end
    end
endmodule
