// qc_dcc_loop: duty-correction loop for the I and Q correctors (dcc_corr) of qc_tx.
//
// Detector: a replica low-pass filter of each clock (dcc_lpf, about 20 ns time
// constant) into a StrongARM comparator (strongarm) whose inputs swap when
// dcc_swap is high. Both comparators share dcc_clk and dcc_swap; their decisions
// come back on dec_i and dec_q.
//
// Convention (Quad-Carve specification, duty correction; blocks of qc_tx):
//   dec = 1 with swap = 0 means the clock's duty (its p side high time) is above
//   50 %; the corrector's duty rises with its code (32 about 50 %, 0 about 38.7 %,
//   63 about 61.0 %). The decision used is d = dec XOR swap.
//
// Comparator timing, one decision (wclk cycles, P0 .. P4):
//   P0  dcc_swap takes its value (dcc_clk low)
//   P1  dcc_clk low: swap has been stable one whole wclk cycle before the rise
//   P2  dcc_clk rises (evaluation)
//   P3  dec sampled, one wclk cycle after the rise (dcc_clk still high)
//   P4  dcc_clk falls; swap changes again only at the next P0
// A pair is one decision with swap = 0, then one with swap = 1.
//
// Offset cancellation. With a comparator offset o (mV) and a detector gain g
// (mV per % duty), a pair gives d0 = [g e + o > 0] and d1 = [g e - o > 0] for a
// duty error e. Both 1 ("high") means g e > |o|, both 0 ("low") means g e < -|o|,
// and a disagreement ("dither") means |g e| < |o|. The dither band is symmetric
// about e = 0, so stepping alone (high: code - 1, low: code + 1, dither: hold)
// would stop anywhere inside it (a 20 mV offset at 8 mV/% leaves +-2.5 % duty).
// The loop therefore locates both edges of the band and sets the code to their
// midpoint, where the offset cancels:
//   lo = the highest code whose pair was "low", hi = the lowest code whose pair
//   was "high"; final code = (lo + hi + 1) / 2.
// Search: the first pair at the start code chooses the direction (low: lo is
// known, step up; high: hi is known, step down; dither: step down to find lo,
// then up to find hi). Each step moves the code by one, waits settle_cycles wclk
// cycles for the filter, then takes a pair. Dithers are counted.
// Convergence: both edges found; the midpoint is loaded and conv_* is set.
// Time-outs (tout_*, never together with conv_*):
//   end stop: at code 0 (searching down) or 63 (searching up) the pair still
//             asks to go further for endstop_pairs pairs;
//   steps:    max_steps code steps taken without convergence.
// On a time-out the code stays where the search stopped. An abort (the macro
// turned off) stops the search with neither flag set; the code stays.
//
// The two channels are searched at the same time with one shared comparator
// clock; a channel that is done (or not enabled) holds its code. After every
// pair the loop waits settle_cycles before the next pair, whether or not a code
// moved. Codes are loaded from the register block (load_*) only while idle; a
// load in the cycle of the start is applied and is the search's start code.
//
// Duration: a pair takes 10 wclk cycles (P0 .. P4 twice) and is followed by one
// update cycle and the settle wait (DCC_SETTLE, 32 cycles by default): 43 cycles,
// 275 ns, with dcc_clk rising DCC_SETTLE + 6 cycles after the last rise of the
// pair before; the first pair's clock rises DCC_SETTLE + 3 cycles after the start
// (both measured by tb/qc_logic_tb.sv). From code 32 a 45 % or 55 % input needs
// 16 pairs without offset and 23 pairs (46 decisions, 6.3 us) with a 20 mV offset.
// Bench: the dcc_*, range_* and abort_* cases of tb/qc_logic_tb.sv (benches/logic.py)
// and tb/dccloop.py (its tests in tests/test_logic.py).
//
// All flops have an asynchronous active-low reset.

module qc_dcc_loop (
    input  logic        clk,            // wclk, 156.25 MHz
    input  logic        rst_n,
    input  logic        start,          // one-cycle pulse: calibrate the enabled channels
    input  logic        abort,          // stop at once (the macro is being turned off)
    input  logic        en_i,           // calibrate I at start
    input  logic        en_q,           // calibrate Q at start
    input  logic [11:0] settle_cycles,  // wait after each pair (>= 1)
    input  logic [7:0]  endstop_pairs,  // end-stop time-out, pairs (>= 1)
    input  logic [9:0]  max_steps,      // step-count time-out (>= 1)
    input  logic        load_i,         // load code_i from load_code (ignored while busy)
    input  logic        load_q,
    input  logic [5:0]  load_code,
    input  logic        dec_i,          // comparator decisions
    input  logic        dec_q,
    output logic        dcc_clk,
    output logic        dcc_swap,
    output logic [5:0]  code_i,
    output logic [5:0]  code_q,
    output logic        busy,
    output logic        conv_i,
    output logic        conv_q,
    output logic        tout_i,
    output logic        tout_q,
    output logic [15:0] decisions,      // comparator decisions since start (saturating)
    output logic [7:0]  dither_i,       // dither pairs since start (saturating)
    output logic [7:0]  dither_q
);

    // ------------------------------------------------------------ shared sequence
    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_DECIDE, S_UPDATE} seq_t;
    seq_t        seq;
    logic [11:0] settle_cnt;
    logic [2:0]  phase;        // P0 .. P4 of one decision
    logic        second;       // 0: decision with swap = 0, 1: swap = 1
    logic        d0_i, d0_q;   // un-swapped first decisions of the pair
    logic        d1_i, d1_q;   // un-swapped second decisions

    logic act_i, act_q;        // channel still searching
    assign busy = (seq != S_IDLE);

    // per-channel search, one instance each
    logic step_en;             // one-cycle pulse in S_UPDATE

    qc_dcc_chan u_chan_i (
        .clk, .rst_n,
        .start(start && !busy), .abort, .enable(en_i),
        .step(step_en), .d0(d0_i), .d1(d1_i),
        .endstop_pairs, .max_steps,
        .load(load_i && !busy), .load_code,
        .code(code_i), .active(act_i), .conv(conv_i), .tout(tout_i), .dither(dither_i)
    );
    qc_dcc_chan u_chan_q (
        .clk, .rst_n,
        .start(start && !busy), .abort, .enable(en_q),
        .step(step_en), .d0(d0_q), .d1(d1_q),
        .endstop_pairs, .max_steps,
        .load(load_q && !busy), .load_code,
        .code(code_q), .active(act_q), .conv(conv_q), .tout(tout_q), .dither(dither_q)
    );

    assign step_en = (seq == S_UPDATE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seq        <= S_IDLE;
            settle_cnt <= '0;
            phase      <= '0;
            second     <= 1'b0;
            dcc_clk    <= 1'b0;
            dcc_swap   <= 1'b0;
            d0_i       <= 1'b0;
            d0_q       <= 1'b0;
            d1_i       <= 1'b0;
            d1_q       <= 1'b0;
            decisions  <= '0;
        end else begin
            case (seq)
                S_IDLE: begin
                    dcc_clk <= 1'b0;
                    if (start && (en_i || en_q)) begin
                        seq        <= S_SETTLE;
                        settle_cnt <= settle_cycles;
                        decisions  <= '0;
                    end
                end
                S_SETTLE: begin
                    if (settle_cnt <= 12'd1) begin
                        seq    <= S_DECIDE;
                        phase  <= 3'd0;
                        second <= 1'b0;
                    end else begin
                        settle_cnt <= settle_cnt - 12'd1;
                    end
                end
                S_DECIDE: begin
                    case (phase)
                        3'd0: begin dcc_swap <= second; phase <= 3'd1; end
                        3'd1: phase <= 3'd2;
                        3'd2: begin dcc_clk <= 1'b1; phase <= 3'd3; end
                        3'd3: begin
                            if (!second) begin
                                d0_i <= dec_i ^ dcc_swap;
                                d0_q <= dec_q ^ dcc_swap;
                            end else begin
                                d1_i <= dec_i ^ dcc_swap;
                                d1_q <= dec_q ^ dcc_swap;
                            end
                            if (decisions != 16'hFFFF) decisions <= decisions + 16'd1;
                            phase <= 3'd4;
                        end
                        default: begin   // P4
                            dcc_clk <= 1'b0;
                            phase   <= 3'd0;
                            if (!second) second <= 1'b1;
                            else         seq    <= S_UPDATE;
                        end
                    endcase
                end
                default: begin   // S_UPDATE: the channels act on step_en this cycle
                    settle_cnt <= settle_cycles;
                    seq        <= S_SETTLE;
                end
            endcase
            // leave when neither channel searches any more (checked after an update),
            // or at once on abort
            if (abort || (seq == S_SETTLE && !act_i && !act_q)) begin
                seq      <= S_IDLE;
                dcc_clk  <= 1'b0;
                dcc_swap <= 1'b0;
            end
        end
    end

endmodule

