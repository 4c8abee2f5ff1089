// qc_logic: the controller of the Quad-Carve transmitter macro qc_tx.
//
// Clocks: wclk (156.25 MHz) and clk312 (312.5 MHz) both come from the macro's
// divider chain, rising edges aligned. div_rst holds those dividers, so no wclk
// runs while it is high: div_rst is the asynchronous inverse of rst_n (a gate,
// not a flop), and every flop here has an asynchronous active-low reset: rst_n
// itself on the two reset synchronisers, their outputs on every other flop (see
// "Reset" below; the flops leave reset on the second edge of their clock).
//
// Blocks:
//   register block    tap codes, duty codes, capture phase, control, status
//   sequencer         bias wait, capture-phase step, duty calibration, ready; en
//   qc_dcc_loop       duty-correction loop of I and Q (see rtl/qc_dcc_loop.sv)
//   qc_prbs_gen/chk   pattern generator (replaces word when CTRL.PRBS) and checker
//                     (of the word input, for a looped-back stream): PRBS7, PRBS15
//                     or PRBS31 each, by CTRL.GEN_PAT and CTRL.CHK_PAT (rtl/qc_prbs_word.sv)
//   tap training      the far-end partner's coefficient requests (tr_* ports) move
//                     the FFE codes while CTRL.TR_EN is set (see "Tap training" below)
//   64:32 stage       one flop-mux-flop stage: the word (or PRBS word) is captured
//                     on wclk, a mux picks word[31:0] then word[63:32] by the
//                     clk312 phase, a flop bank on clk312 drives ser_d. word[0] is
//                     sent first: ser_d[0] of the first clk312 cycle is word[0].
//
// Register map (reg_addr, 16-bit data; writes on wclk with reg_we high; reads are
// combinational on reg_rdata). A refused write changes nothing and sets the
// sticky STATUS.WR_REFUSED; codes are never clamped.
//
// | addr | name        | bits    | reset  | meaning |
// |------|-------------|---------|--------|---------|
// | 0x00 | CTRL        | [0]     | 0      | EN: 1 starts the bring-up (the sequencer leaves OFF); 0 once it has left OFF powers the macro down (en low: its clocks stop, only rst_n brings it back); 0 in OFF changes nothing |
// |      |             | [1]     | 0      | CAL: write 1 to rerun the duty calibration once ready or failed (reads 0) |
// |      |             | [2]     | 0      | PRBS: ser_d carries the pattern generator (GEN_PAT) instead of word |
// |      |             | [3]     | 1      | DCC_I: calibrate the I corrector |
// |      |             | [4]     | 1      | DCC_Q: calibrate the Q corrector |
// |      |             | [5]     | 1      | CAP_AUTO: the sequencer chooses cap_sel from cap_late |
// |      |             | [6]     | 0      | CAP_MAN: cap_sel when CAP_AUTO is 0, first phase tried when 1 (the cap_sel pin, one flop, follows one wclk cycle after the write) |
// |      |             | [7]     | 0      | CLR: write 1 to clear the sticky flags and the checker (reads 0) |
// |      |             | [8]     | 0      | CHK: pattern checker on (checks the word input) |
// |      |             | [9]     | 0      | TR_EN: tap training on; a write from 0 to 1 starts a session (clears TR_CNT, TR_DONE, TR_TOUT, TR_RSVD) |
// |      |             | [11:10] | 0      | GEN_PAT: generator pattern, 0 PRBS7, 1 PRBS15, 2 PRBS31; 3 refused |
// |      |             | [13:12] | 0      | CHK_PAT: checker pattern, as GEN_PAT |
// |      |             | [15:14] | 0      | must be 0, else refused |
// | 0x01 | FFE         | [3:0]   | 0      | pre code, 0..8: the ffe_pre pins carry it as an 8-bit thermometer |
// |      |             | [7:4]   | 0      | post code, 0..8 (ffe_post pins, thermometer); refused if pre + post > 8 |
// |      |             | [15:8]  | 0      | must be 0, else refused. Refused while CTRL.TR_EN is 1; reads the codes in use (training's too) |
// | 0x02 | DCC_I       | [5:0]   | 32     | I corrector code; reads the loop's code. Applied while the loop is idle, also in the cycle its start is taken (the search then starts from it); refused once it runs |
// |      |             | [15:6]  | 0      | must be 0, else refused |
// | 0x03 | DCC_Q       | [5:0]   | 32     | Q corrector code, as DCC_I |
// | 0x04 | DCC_SETTLE  | [11:0]  | 32     | wclk cycles waited after each pair of decisions, 1..4095 (32: 205 ns, 10 time constants of a 20 ns filter) |
// | 0x05 | DCC_ENDSTOP | [7:0]   | 8      | pairs still pushed outward at code 0 or 63 before the time-out, 1..255 |
// | 0x06 | DCC_STEPS   | [9:0]   | 400    | code steps before the time-out, 1..1023 |
// | 0x07 | BIAS_WAIT   | [15:0]  | 1024   | wclk cycles from the edge that leaves OFF to the capture step (6.6 us), 1..65535 |
// | 0x08 | CAP_CFG     | [11:0]  | 64     | wclk cycles waited before each read of cap_late, 1..4095 (after a change of the phase 3 more: the cap_sel flop, cap_late's two flops) |
// |      |             | [15:12] | 8      | reads of cap_late per capture phase, 1..15 |
// | 0x09 | TR_INIT     | [3:0]   | 0      | pre code of an initialise request, 0..8 |
// |      |             | [7:4]   | 4      | post code of an initialise request, 0..8; refused if pre + post > 8 |
// |      |             | [15:8]  | 0      | must be 0, else refused. Refused while CTRL.TR_EN is 1 |
// | 0x0A | TR_MAX      | [9:0]   | 255    | requests of a training session before its time-out, 1..1023; refused while CTRL.TR_EN is 1 |
// | 0x0B | DET         | [0]     | 0      | CAP_HOLD: 1 holds cap_det_en high after the capture step (a read of CAP_CNT.CAP_LATE); 0 releases it |
// |      |             | [1]     | 0      | DCC_HOLD: 1 holds dcc_det_en high after the duty loop (a duty check at the detector); 0 releases it |
// |      |             | [15:2]  | 0      | must be 0, else refused |
// | 0x10 | STATUS (ro) | [0]     | 0      | READY: bring-up done, no time-out |
// |      |             | [1]     | 0      | DCC_CONV_I: I loop converged |
// |      |             | [2]     | 0      | DCC_CONV_Q |
// |      |             | [3]     | 0      | DCC_TOUT_I: I loop timed out (end stop or step count) |
// |      |             | [4]     | 0      | DCC_TOUT_Q |
// |      |             | [5]     | 0      | CAP_TOUT: every read of both phases was late; the first phase is kept (a flag, not a failure) |
// |      |             | [6]     | 0      | WR_REFUSED (sticky, cleared by CTRL.CLR) |
// |      |             | [7]     | 0      | BUSY: sequencer between OFF and ready/failed |
// |      |             | [8]     | 0      | CAP_SEL: the capture phase in use (the cap_sel pin) |
// |      |             | [9]     | 0      | CHK_LOCK: pattern checker locked |
// |      |             | [10]    | 0      | FAILED: bring-up ended with a duty time-out |
// |      |             | [11]    | 0      | CAP_BOTH: both phases read late at times; the one with fewer late reads is kept (a flag, not a failure) |
// |      |             | [12]    | 0      | TR_ON: training active (TR_EN, READY, the session not ended): requests apply |
// |      |             | [13]    | 0      | TR_DONE: the session ended with a done request |
// |      |             | [14]    | 0      | TR_TOUT: the session took TR_MAX requests without a done request (time-out) |
// |      |             | [15]    | 0      | TR_RSVD: a request with a reserved field was refused (sticky, cleared by CTRL.CLR and at a session's start) |
// | 0x11 | CHK_ERR (ro)| [15:0]  | 0      | checker bit errors since lock (saturating) |
// | 0x12 | DCC_DEC (ro)| [15:0]  | 0      | comparator decisions of the last calibration |
// | 0x13 | DCC_DITH(ro)| [7:0]   | 0      | dither pairs of I in the last calibration |
// |      |             | [15:8]  | 0      | dither pairs of Q |
// | 0x14 | CAP_CNT (ro)| [3:0]   | 0      | late reads with cap_sel 0 in the last capture step |
// |      |             | [7:4]   | 0      | late reads with cap_sel 1 |
// |      |             | [8]     | 0      | cap_sel 0 was read |
// |      |             | [9]     | 0      | cap_sel 1 was read |
// |      |             | [10]    | 0      | CAP_LATE: cap_late now, through its two wclk flops (meaningful while cap_det_en is high) |
// | 0x15 | TR_CNT (ro) | [9:0]   | 0      | requests taken in the training session (done and refused ones included; at most TR_MAX) |
// |      |             | [15:10] | 0      | requests refused for a reserved field in the session (saturating at 63) |
// A write to a read-only or an unused address is refused. Unused addresses read 0.
//
// Bring-up. en (qc_tx's bias enable: bias_gen feeds every tail, the clock path's
// too) is high in reset and out of it, so the bias starts with the supplies and
// the clocks run once rst_n rises (div_rst falls): the host holds rst_n low while
// the supplies, iref and the I and Q clocks come up and the bias lines settle
// (10 ns after the supplies' ramp covers the slowest corner, benches/power_up.py),
// releases it, and from the second wclk edge after the release its register writes
// are taken. A CTRL write with EN 1 starts the sequencer; READY (or FAILED) ends it.
// CTRL.EN = 0 once the sequencer has left OFF powers the macro down: en falls at
// the next edge and stays low, bias and clocks stop with it, and this logic stands
// still until rst_n (en high at once, asynchronously) brings it back.
//
// Sequencer (every wait is bounded by a count):
//   OFF -> (CTRL.EN) -> BIAS (BIAS_WAIT cycles)
//   -> capture step if CAP_AUTO: cap_sel = CAP_MAN (the first phase); N reads of
//      cap_late (N = CAP_CFG[15:12]), each after a wait of CAP_CFG[11:0] cycles.
//      No late read: the first phase is kept. Else the other phase is read N
//      times the same way, and the phase with fewer late reads is kept (a tie
//      keeps the first phase; going back to it waits once more). Late reads on
//      both phases set CAP_BOTH, all 2N late also CAP_TOUT: flags, not failures.
//      Near the detector's boundary cap_late can read 1 on both phases while
//      both are safe (docs/failures/capture-both-phases-late.md), so a single
//      read per phase is no verdict. Every change of cap_sel moves clk312 and
//      wclk once by 1.2 ns later (the capture level's clock multiplexer stretches
//      one low phase of the 1.25 GHz clock); the first read of a phase comes S + 3
//      cycles after the choice changes: one for the cap_sel flop, two for
//      cap_late's flops, so cap_late is sampled S + 1 cycles after the pin moved.
//      The step ends by count: with S = CAP_CFG[11:0] it takes N (S + 1) + 3 wclk
//      cycles per phase read and S + 3 more to go back, at most 2 N (S + 1) + S + 9
//      (1,113 at the reset values, 7.1 us).
//   -> duty calibration of the enabled channels (I and Q together: one shared
//      comparator clock), bounded by DCC_STEPS and DCC_ENDSTOP (DCC_TOUT_I/_Q)
//   -> READY when no duty time-out was flagged, else FAILED.
//   CTRL.CAL in READY or FAILED reruns the calibration; CTRL.EN = 0 goes to OFF
//   and powers the macro down (en low, see "Bring-up").
//
// Detector enables (qc_tx pins cap_det_en, dcc_det_en: 1.2 V CMOS, high = on, each
// the output of one wclk flop that resets high; see "Detector enables" below):
//   cap_det_en  high in OFF, BIAS and the capture step; low from the cycle after
//               the step ends (its last read of cap_late, or the wait after going
//               back to the first phase) unless DET.CAP_HOLD is set.
//   dcc_det_en  high in every state but READY and FAILED: through the bring-up and
//               the duty loop (and a rerun by CTRL.CAL); low from the cycle after
//               the loop ends, converged or timed out, unless DET.DCC_HOLD is set.
//   Both are high during reset and out of it, with en, so every bring-up (each
//   follows a reset) finds its detectors on since the reset.
//
// Tap training (the back-channel; after the manner of the coefficient update of
// 10GBASE-KR training frames, no compliance is claimed). Ports, all on wclk's side
// of a four-phase handshake:
//   tr_valid          in   request valid: raised with tr_cmd/tr_pre/tr_post stable,
//                          held until tr_ack rises, then dropped; a new request only
//                          after tr_ack has fallen. It passes two flops, so it may
//                          come from another clock.
//   tr_cmd[1:0]       in   0 update (tr_pre/tr_post), 1 preset (pre 0, post 0: FFE
//                          off), 2 initialise (TR_INIT), 3 done (the session ends)
//   tr_pre[1:0],
//   tr_post[1:0]      in   per tap: 0 hold, 1 increment, 2 decrement, 3 reserved
//   tr_ack            out  raised once per request, 3 wclk edges after tr_valid rose;
//                          falls 3 edges after tr_valid fell
//   tr_stat_pre[1:0],
//   tr_stat_post[1:0] out  valid while tr_ack is high: 0 not updated, 1 updated,
//                          2 at minimum, 3 at maximum
// Order: requests apply only while training is active: CTRL.TR_EN set, the
// sequencer READY (requests during bring-up, a duty calibration, its rerun by
// CTRL.CAL, FAILED or OFF are answered "not updated" and not counted: the duty loop
// and the training never run at once), the session not ended by done or time-out.
// With TR_EN 0 every request is still answered, "not updated", and nothing changes,
// so a partner never waits for an answer; the FFE register works as before. With
// TR_EN 1 the FFE, TR_INIT and TR_MAX writes are refused (WR_REFUSED): the taps are
// the training's. The main tap takes the rest of the 16 units, as with FFE writes.
// The rules of an update request (both taps in one request) are in the tap-training
// block below: a reserved field refuses the whole request; decrements go first, then
// an increment of pre, then one of post, each against the codes so far; a move that
// would take a code below 0 answers at minimum, one that would leave pre + post > 8
// (this bounds each code to 8) at maximum, and that tap keeps its code.

// Interface notes for the macro and the flow:
//   dcc_i_dec / dcc_q_dec are sampled one wclk cycle after the rising edge of
//   dcc_clk (qc_dcc_loop); cap_late is static and passes two wclk flops; cap_sel
//   is a flop on wclk (it feeds the capture level's glitch-free clock
//   multiplexer, whose change lengthens one clk312 and one wclk period by 1.2 ns:
//   a longer period, never a shorter one); ser_d is
//   launched on clk312, whose rising edges coincide with wclk's: the word flops
//   (wclk) to ser_d flops (clk312) path is timed over half a wclk cycle (3.2 ns).
//
// What was run (RTL only; no gate-level or timing simulation here):
//   benches/logic.py: tb/qc_logic_tb.sv, 202 checks, 0 failures (registers, cap_sel
//   from one flop, abort, seven duty cases, I alone and a rerun, the timed waits
//   (BIAS_WAIT, DCC_SETTLE) against their registers, DCC_I/DCC_Q written the cycle
//   before, of and after the loop's start, two beyond the corrector's range with
//   their end-stop pair counts, the step time-out at two counts, fourteen capture
//   cases with known late-read counts per phase and the length of every wait, the
//   64:32 order and a counting stream across the stretched clock periods, PRBS7
//   against prbs7() of benches/lanemeas.py, the checker with six injected errors;
//   the bench's clocks stretch 1.2 ns at every change of cap_sel, 26 changes);
//   tb/qc_reset_tb.sv, 0 unknown output bits in 321 scans.
//   Both in Icarus 13, about 4.5 CPU seconds with the compiles.
//   With the tap training and PRBS15/PRBS31: 295 checks, 0 failures (the 202 above
//   unchanged, and: the pattern fields; PRBS15 over 33,024 bits and PRBS31 over
//   8,192 bits against their recurrences written in the bench, a change from PRBS31
//   to PRBS7 onto a zero state (one zero word, then PRBS7 from its seed), the checker locked and
//   counting 6 injected errors on each and never locked on the other pattern; every
//   training status at each constraint, preset, initialise from TR_INIT, reserved
//   fields, fields without tr_valid, two requests back to back, tr_valid held 40
//   cycles, done, the time-out at TR_MAX 5, requests refused in the bias wait and
//   while the duty loop runs, FFE/TR_INIT/TR_MAX writes refused with TR_EN and
//   accepted without, the handshake's three edges each way); tr_ack and the statuses
//   in the reset test (0 unknown bits in 321 scans). About 6 CPU seconds.
//   Yosys 0.69 (read_slang rtl/*.sv --top qc_logic; synth -top qc_logic; check):
//   5,165 generic cells, 616 flip-flops, all with asynchronous reset, no latches,
//   check pass 0 problems (before the training and the two patterns: 3,150 cells,
//   541 flip-flops).
//   Lint: verilator --lint-only -Wall (Verilator 5.046): no warning.
//   Placed and routed by the stock OpenROAD flow on ihp-sg13g2 (flow/run.sh,
//   benches/flow.py; constraints flow/qc_logic.sdc; the earlier runs in
//   docs/failures/flow-timing.md), this RTL in the sign-off run `bash .ci/run` of
//   commit 671ccb6: 0 route and 0 antenna violations, derate 5 % on cells and nets,
//   timing on OpenRCX's extraction, worst slack setup / hold +0.1699 / +0.1088 ns
//   slow, +0.7662 / +0.1207 ns fast, 0 unconstrained endpoints, 6,022 cells,
//   90,022 um2, 1,930 CPU s with 2 threads.
//   With the detector enables (cap_det_en, dcc_det_en, register DET, CAP_CNT[10]):
//   benches/logic.py, 375 checks, 0 failures (the 295 above, two of them now
//   comparing CAP_CNT without its bit 10, and 80 on the enables: the det_* cases
//   and the *_cap_det_* / *_dcc_det_* checks after 27 bring-ups (one held) and a rerun, in
//   tb/qc_logic_tb.sv against a model of the detectors' power with a 20 ns turn-on);
//   tb/qc_reset_tb.sv with both enables among the outputs, 0 unknown output bits in
//   321 scans; 5.3 to 7.2 CPU seconds with the compiles. Yosys (as above): 5,198
//   generic cells, 620 flip-flops, check pass 0 problems. Verilator lint: no
//   warning. Flow (python3 benches/flow.py, flow/run.sh, this RTL on top of commit
//   c4c8044, both enables in the SDC's macro outputs): 0 route and 0 antenna
//   violations, derate 5 % on cells and nets, worst slack setup / hold +0.1386 /
//   +0.1325 ns slow, +0.7578 / +0.1049 ns fast, 0 unconstrained endpoints, 6,305
//   cells, 93,224 um2, 620 flops (7 resized to dfrbpq_2), 1,890 CPU s with 2
//   threads. Each enable is a reset-low flop (dfrbpq) with its D inverted and an
//   inverter after its Q (the library's flops have a reset, no set), then the
//   output buffer.
//   With en high in reset and out of it (docs/failures/logic-bringup-en-reset.md):
//   benches/logic.py with the bench's clocks running only while en is 1, 376 checks,
//   0 failures (bringup_from_reset, the abort_* checks of the power-down and the
//   reset that ends it, pdn_en_stays_low, the detector checks at the smallest waits
//   counted from the edge that leaves OFF); with the former reset value 0 the bench
//   fails bringup_from_reset and clocks_run. Reset test: 0 unknown output bits in 321
//   scans (its clocks run whatever en is: a dead clock there would stop the bench
//   with an error before the main bench's count). Yosys (as above): 5,222 generic cells, 620
//   flip-flops, check pass 0 problems. Verilator lint: no warning. Not rerun by hand:
//   the flow (benches/flow.py runs it in the sign-off run).

module qc_logic (
    input  logic        wclk,
    input  logic        clk312,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        reg_we,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    // status
    output logic        ready,
    output logic        dcc_tout_i,
    output logic        dcc_tout_q,
    output logic        cap_tout,
    output logic        wr_refused,
    // qc_tx pins
    output logic [31:0] ser_d,
    output logic [7:0]  ffe_pre,     // thermometer: bit k high sends driver segment k to pre
    output logic [7:0]  ffe_post,    // thermometer: bit k high sends segment 8 + k to post
    output logic [5:0]  dcc_i,
    output logic [5:0]  dcc_q,
    output logic        dcc_clk,
    output logic        dcc_swap,
    input  logic        dcc_i_dec,
    input  logic        dcc_q_dec,
    output logic        en,
    output logic        div_rst,
    output logic        cap_sel,
    input  logic        cap_late,
    output logic        cap_det_en,  // capture detector on (1.2 V CMOS, high = on)
    output logic        dcc_det_en,  // duty detectors (limiter, comparator) of I and Q on
    // tap training: coefficient requests from the far-end partner (back-channel)
    input  logic        tr_valid,
    input  logic [1:0]  tr_cmd,
    input  logic [1:0]  tr_pre,
    input  logic [1:0]  tr_post,
    output logic        tr_ack,
    output logic [1:0]  tr_stat_pre,
    output logic [1:0]  tr_stat_post
);
    // the dividers run only while rst_n is high
    assign div_rst = ~rst_n;

    // Reset. rst_n low resets every flop at once (asynchronously: no clock runs
    // then). Its release reaches the flops through one two-flop synchroniser per
    // clock, rst_w_n on wclk and rst_312_n on clk312, so it comes with a clock edge
    // and its spread to every reset pin is a timed path of one clock period. The
    // release of rst_n itself races the dividers' restart (the first clk312 edge
    // comes a few divider delays after div_rst falls) and reaches only the four
    // synchroniser flops; a race lost there delays the release by one cycle. With
    // rst_n wired to every reset pin, that race took the whole reset tree
    // (docs/failures/flow-timing.md). The flops leave reset on the second edge of
    // their clock after rst_n rises.
    logic [1:0] rst_w_sync, rst_312_sync;
    logic       rst_w_n, rst_312_n;
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) rst_w_sync <= 2'b00;
        else        rst_w_sync <= {rst_w_sync[0], 1'b1};
    end
    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) rst_312_sync <= 2'b00;
        else        rst_312_sync <= {rst_312_sync[0], 1'b1};
    end
    assign rst_w_n   = rst_w_sync[1];
    assign rst_312_n = rst_312_sync[1];

    localparam logic [7:0] A_CTRL = 8'h00, A_FFE = 8'h01, A_DCC_I = 8'h02, A_DCC_Q = 8'h03,
                           A_SETTLE = 8'h04, A_ENDSTOP = 8'h05, A_STEPS = 8'h06,
                           A_BIAS = 8'h07, A_CAP = 8'h08, A_TRINIT = 8'h09,
                           A_TRMAX = 8'h0A, A_DET = 8'h0B, A_STATUS = 8'h10,
                           A_CHKERR = 8'h11, A_DCCDEC = 8'h12, A_DITH = 8'h13,
                           A_CAPCNT = 8'h14, A_TRCNT = 8'h15;

    // ------------------------------------------------------------- registers
    logic        r_en, r_prbs, r_dcc_i, r_dcc_q, r_cap_auto, r_cap_man, r_chk;
    logic        r_tr_en;
    logic        r_cap_hold, r_dcc_hold;   // DET: hold the detectors on
    logic [1:0]  r_gen_pat, r_chk_pat;
    logic        cal_pulse, clr_pulse;
    logic [3:0]  r_pre, r_post;
    logic [3:0]  r_tr_init_pre, r_tr_init_post;
    logic [9:0]  r_tr_max;
    logic [11:0] r_settle;
    logic [7:0]  r_endstop;
    logic [9:0]  r_steps;
    logic [15:0] r_bias;
    logic [11:0] r_cap_settle;
    logic [3:0]  r_cap_reads;

    logic        loop_busy;
    logic        load_i, load_q;
    logic        tr_apply;               // a training request changes the taps this cycle
    logic [3:0]  tr_new_pre, tr_new_post;
    logic        tr_start;               // CTRL.TR_EN written from 0 to 1: a new session

    // write decode: accept or refuse
    logic wr_ok;
    always_comb begin
        wr_ok = 1'b0;
        case (reg_addr)
            A_CTRL:    wr_ok = (reg_wdata[15:14] == '0) && (reg_wdata[11:10] != 2'd3) &&
                               (reg_wdata[13:12] != 2'd3);
            // pre + post <= 8 also bounds each code to 0..8; the taps belong to the
            // training while CTRL.TR_EN is set
            A_FFE:     wr_ok = (reg_wdata[15:8] == '0) && !r_tr_en &&
                               (5'(reg_wdata[3:0]) + 5'(reg_wdata[7:4]) <= 5'd8);
            A_TRINIT:  wr_ok = (reg_wdata[15:8] == '0) && !r_tr_en &&
                               (5'(reg_wdata[3:0]) + 5'(reg_wdata[7:4]) <= 5'd8);
            A_TRMAX:   wr_ok = (reg_wdata[15:10] == '0) && (reg_wdata[9:0] != '0) && !r_tr_en;
            A_DCC_I,
            A_DCC_Q:   wr_ok = (reg_wdata[15:6] == '0) && !loop_busy;
            A_SETTLE:  wr_ok = (reg_wdata[15:12] == '0) && (reg_wdata[11:0] != '0);
            A_ENDSTOP: wr_ok = (reg_wdata[15:8] == '0) && (reg_wdata[7:0] != '0);
            A_STEPS:   wr_ok = (reg_wdata[15:10] == '0) && (reg_wdata[9:0] != '0);
            A_BIAS:    wr_ok = (reg_wdata != '0);
            A_CAP:     wr_ok = (reg_wdata[11:0] != '0) && (reg_wdata[15:12] != '0);
            A_DET:     wr_ok = (reg_wdata[15:2] == '0);
            default:   wr_ok = 1'b0;   // read-only or unused
        endcase
    end

    assign load_i = reg_we && wr_ok && (reg_addr == A_DCC_I);
    assign load_q = reg_we && wr_ok && (reg_addr == A_DCC_Q);
    assign tr_start = reg_we && wr_ok && (reg_addr == A_CTRL) && reg_wdata[9] && !r_tr_en;

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            r_en <= 1'b0; r_prbs <= 1'b0; r_dcc_i <= 1'b1; r_dcc_q <= 1'b1;
            r_cap_auto <= 1'b1; r_cap_man <= 1'b0; r_chk <= 1'b0;
            r_tr_en <= 1'b0; r_gen_pat <= 2'd0; r_chk_pat <= 2'd0;
            r_cap_hold <= 1'b0; r_dcc_hold <= 1'b0;
            cal_pulse <= 1'b0; clr_pulse <= 1'b0;
            r_pre <= '0; r_post <= '0;
            r_tr_init_pre <= 4'd0; r_tr_init_post <= 4'd4; r_tr_max <= 10'd255;
            r_settle <= 12'd32; r_endstop <= 8'd8; r_steps <= 10'd400;
            r_bias <= 16'd1024; r_cap_settle <= 12'd64; r_cap_reads <= 4'd8;
            wr_refused <= 1'b0;
        end else begin
            cal_pulse <= 1'b0;
            clr_pulse <= 1'b0;
            if (clr_pulse) wr_refused <= 1'b0;
            if (reg_we) begin
                if (!wr_ok) wr_refused <= 1'b1;
                else case (reg_addr)
                    A_CTRL: begin
                        r_en <= reg_wdata[0]; cal_pulse <= reg_wdata[1];
                        r_prbs <= reg_wdata[2]; r_dcc_i <= reg_wdata[3];
                        r_dcc_q <= reg_wdata[4]; r_cap_auto <= reg_wdata[5];
                        r_cap_man <= reg_wdata[6]; clr_pulse <= reg_wdata[7];
                        r_chk <= reg_wdata[8]; r_tr_en <= reg_wdata[9];
                        r_gen_pat <= reg_wdata[11:10]; r_chk_pat <= reg_wdata[13:12];
                    end
                    A_FFE:     begin r_pre <= reg_wdata[3:0]; r_post <= reg_wdata[7:4]; end
                    A_TRINIT:  begin r_tr_init_pre <= reg_wdata[3:0]; r_tr_init_post <= reg_wdata[7:4]; end
                    A_TRMAX:   r_tr_max <= reg_wdata[9:0];
                    A_SETTLE:  r_settle <= reg_wdata[11:0];
                    A_ENDSTOP: r_endstop <= reg_wdata[7:0];
                    A_STEPS:   r_steps <= reg_wdata[9:0];
                    A_BIAS:    r_bias <= reg_wdata;
                    A_CAP:     begin r_cap_settle <= reg_wdata[11:0]; r_cap_reads <= reg_wdata[15:12]; end
                    A_DET:     begin r_cap_hold <= reg_wdata[0]; r_dcc_hold <= reg_wdata[1]; end
                    default: ;   // DCC_I / DCC_Q go to the loop's code registers
                endcase
            end
            // a training request: never in the cycle of an FFE write (that needs
            // CTRL.TR_EN low, a request needs it high)
            if (tr_apply) begin r_pre <= tr_new_pre; r_post <= tr_new_post; end
        end
    end

    // The driver's segment switches take thermometer codes (bit k = code > k), decoded
    // here once instead of by a CMOS decoder inside the drawn driver.
    function automatic logic [7:0] therm8(input logic [3:0] code);
        for (int k = 0; k < 8; k++) therm8[k] = (code > 4'(k));
    endfunction
    assign ffe_pre  = therm8(r_pre);
    assign ffe_post = therm8(r_post);

    // ------------------------------------------------------------- duty loop
    logic        loop_start;
    logic        conv_i, conv_q, tout_i, tout_q;
    logic [15:0] dcc_decisions;
    logic [7:0]  dith_i, dith_q;

    qc_dcc_loop u_dcc (
        .clk(wclk), .rst_n(rst_w_n),
        .start(loop_start), .abort(!r_en), .en_i(r_dcc_i), .en_q(r_dcc_q),
        .settle_cycles(r_settle), .endstop_pairs(r_endstop), .max_steps(r_steps),
        .load_i, .load_q, .load_code(reg_wdata[5:0]),
        .dec_i(dcc_i_dec), .dec_q(dcc_q_dec),
        .dcc_clk, .dcc_swap,
        .code_i(dcc_i), .code_q(dcc_q),
        .busy(loop_busy), .conv_i, .conv_q, .tout_i, .tout_q,
        .decisions(dcc_decisions), .dither_i(dith_i), .dither_q(dith_q)
    );

    // ------------------------------------------------------------- sequencer
    typedef enum logic [2:0] {Q_OFF, Q_BIAS, Q_CAP_WAIT, Q_CAP_READ,
                              Q_DCC_START, Q_DCC_WAIT, Q_READY, Q_FAILED} sq_t;
    // the capture step: reading the first phase, the other one, or going back to
    // the first one (a last wait, no read)
    typedef enum logic [1:0] {P_FIRST, P_OTHER, P_BACK} cap_ph_t;
    sq_t         sq;
    logic [15:0] sq_cnt;
    cap_ph_t     cap_ph;
    logic [3:0]  cap_n;              // reads per phase, taken from CAP_CFG at the step's start
    logic [3:0]  cap_left;           // reads still to take in this phase
    logic [3:0]  late_n;             // late reads so far in this phase
    logic [3:0]  late_first;         // late reads of the first phase
    logic [3:0]  late_c0, late_c1;   // late reads per cap_sel value (CAP_CNT)
    logic        read_c0, read_c1;   // that cap_sel value was read
    logic        cap_both;
    logic        late_s1, late_s2;   // cap_late brought into wclk (static once clocks run)
    logic        cap_sel_r;
    logic [3:0]  late_now;           // late reads of this phase with the present read
    logic [15:0] wait_sel;           // the wait after a change of cap_sel_r: the cap_sel
                                     // flop, then cap_late's two flops, then CAP_CFG

    assign late_now = late_n + 4'(late_s2);
    assign wait_sel = 16'(r_cap_settle) + 16'd3;

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            late_s1 <= 1'b0;
            late_s2 <= 1'b0;
        end else begin
            late_s1 <= cap_late;
            late_s2 <= late_s1;
        end
    end

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            sq         <= Q_OFF;
            sq_cnt     <= '0;
            cap_ph     <= P_FIRST;
            cap_n      <= '0;
            cap_left   <= '0;
            late_n     <= '0;
            late_first <= '0;
            late_c0    <= '0;
            late_c1    <= '0;
            read_c0    <= 1'b0;
            read_c1    <= 1'b0;
            cap_both   <= 1'b0;
            cap_sel_r  <= 1'b0;
            cap_tout   <= 1'b0;
            loop_start <= 1'b0;
        end else begin
            loop_start <= 1'b0;
            if (clr_pulse) begin
                cap_tout <= 1'b0;
                cap_both <= 1'b0;
            end
            if (!r_en) begin
                sq <= Q_OFF;
            end else begin
                case (sq)
                    Q_OFF: begin
                        sq_cnt   <= r_bias;
                        cap_tout <= 1'b0;
                        cap_both <= 1'b0;
                        sq       <= Q_BIAS;
                    end
                    Q_BIAS: begin
                        if (sq_cnt <= 16'd1) begin
                            cap_sel_r <= r_cap_man;
                            cap_ph    <= P_FIRST;
                            cap_n     <= r_cap_reads;
                            cap_left  <= r_cap_reads;
                            late_n    <= '0;
                            late_c0   <= '0;
                            late_c1   <= '0;
                            read_c0   <= 1'b0;
                            read_c1   <= 1'b0;
                            sq_cnt    <= wait_sel;
                            if (r_cap_auto) sq <= Q_CAP_WAIT;
                            else            sq <= Q_DCC_START;
                        end else sq_cnt <= sq_cnt - 16'd1;
                    end
                    Q_CAP_WAIT: begin
                        if (sq_cnt > 16'd1)        sq_cnt <= sq_cnt - 16'd1;
                        else if (cap_ph == P_BACK) sq <= Q_DCC_START;
                        else                       sq <= Q_CAP_READ;
                    end
                    Q_CAP_READ: begin
                        if (cap_sel_r) begin late_c1 <= late_now; read_c1 <= 1'b1; end
                        else           begin late_c0 <= late_now; read_c0 <= 1'b1; end
                        if (cap_left > 4'd1) begin
                            // another read of this phase
                            cap_left <= cap_left - 4'd1;
                            late_n   <= late_now;
                            sq_cnt   <= 16'(r_cap_settle);
                            sq       <= Q_CAP_WAIT;
                        end else if (cap_ph == P_FIRST) begin
                            if (late_now == '0) sq <= Q_DCC_START;   // never late: kept
                            else begin
                                late_first <= late_now;
                                cap_sel_r  <= ~cap_sel_r;
                                cap_ph     <= P_OTHER;
                                cap_left   <= cap_n;
                                late_n     <= '0;
                                sq_cnt     <= wait_sel;
                                sq         <= Q_CAP_WAIT;
                            end
                        end else begin
                            // both phases read: keep the one with fewer late reads
                            cap_both <= (late_now != '0);
                            cap_tout <= (late_now == cap_n) && (late_first == cap_n);
                            if (late_now < late_first) sq <= Q_DCC_START;
                            else begin
                                cap_sel_r <= ~cap_sel_r;
                                cap_ph    <= P_BACK;
                                sq_cnt    <= wait_sel;
                                sq        <= Q_CAP_WAIT;
                            end
                        end
                    end
                    Q_DCC_START: begin
                        if ((r_dcc_i || r_dcc_q) && !loop_busy) begin
                            loop_start <= 1'b1;
                            sq         <= Q_DCC_WAIT;
                        end else if (!(r_dcc_i || r_dcc_q)) begin
                            sq <= Q_READY;
                        end
                    end
                    Q_DCC_WAIT: begin
                        // the loop is busy from the cycle after loop_start; it ends
                        // by convergence or by its own time-outs (DCC_STEPS, DCC_ENDSTOP)
                        if (!loop_start && !loop_busy) begin
                            if ((r_dcc_i && tout_i) || (r_dcc_q && tout_q))
                                sq <= Q_FAILED;
                            else
                                sq <= Q_READY;
                        end
                    end
                    default: begin   // Q_READY, Q_FAILED
                        if (cal_pulse) sq <= Q_DCC_START;
                    end
                endcase
            end
        end
    end

    // cap_sel drives the capture level's glitch-free clock multiplexer: every
    // change gives the 1.25 GHz CMOS clock one stretched low phase, and clk312 and
    // wclk move once by 1.2 ns later. It is one flop, so a register write that
    // changes CTRL.CAP_AUTO and CTRL.CAP_MAN in one cycle changes it at most once
    // (the choice between three flops, combinational, could glitch). It follows
    // its choice one wclk cycle later; the sequencer's wait after a change counts
    // that cycle (wait_sel).
    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) cap_sel <= 1'b0;
        else          cap_sel <= r_cap_auto ? cap_sel_r : r_cap_man;
    end
    assign ready      = (sq == Q_READY);

    // en: qc_tx's bias enable. Every tail of the macro is on bias_gen, the clock path
    // (clk_in, dcc_corr, the clock tree, the divider chain that makes clk312 and
    // wclk) too, so with en low no clock of this logic runs. en is therefore high in
    // reset and out of it, with no clock edge needed (an asynchronous reset value),
    // so that the clocks run once rst_n releases the dividers and the first register
    // write can be taken. It falls at the edge after a CTRL write clears EN while the
    // sequencer is out of OFF (in the bias wait, the capture step, the duty loop,
    // READY or FAILED): the macro powers down, its clocks stop with it, and only
    // rst_n (asynchronously, en high at once) brings it back. A write with EN 0 while
    // the sequencer is in OFF (before a bring-up) leaves en high. Once low it stays
    // low until reset, whatever edges a stopping clock still gives. One flop: no
    // decode after it, so no glitch (the library's flops reset low: a reset-low flop
    // with its D and Q inverted).
    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n)                 en <= 1'b1;
        else if (!r_en && sq != Q_OFF) en <= 1'b0;
    end

    // Detector enables. Each drives a bias switch in qc_tx and is one flop on wclk
    // (no decode after it, so no glitch), reset high: the detectors are on from
    // reset, through OFF and the bias wait. The flops follow the sequencer's state
    // one cycle late:
    //   cap_det_en falls at the edge after the sequencer leaves the capture step
    //   (enters Q_DCC_START), so never before the step's last read of cap_late:
    //   that read is taken at the edge that ends its Q_CAP_READ cycle, one cycle
    //   before the fall when the step ends at a read, S + 4 cycles before it when
    //   the step ends by going back to the first phase (S = CAP_CFG[11:0]). With
    //   CAP_AUTO 0 it falls at the edge after the bias wait.
    //   dcc_det_en falls at the edge after the sequencer enters READY or FAILED,
    //   i.e. after the loop is idle again (converged or timed out; its last
    //   decision was sampled at least the update and settle cycles before). A
    //   rerun by CTRL.CAL raises it at the edge that raises loop_start.
    // A DET hold bit keeps its enable high, and its release lets it fall at the
    // next edge. CTRL.EN = 0 after a bring-up powers the macro down (en): the
    // enables then follow OFF at the next edge if the stopping clocks give one, and
    // the detectors, on bias_gen's lines, are off either way.
    // The time to the first use (bench tb/qc_logic_tb.sv, det_* cases):
    //   capture: the enable is high from the reset; the first read's edge comes
    //   BIAS_WAIT + S + 4 wclk cycles after the edge that leaves OFF (S =
    //   CAP_CFG[11:0]; 1,092 cycles, 6.99 us, at the reset values; 6 cycles, 38.4 ns,
    //   at the smallest, BIAS_WAIT 1 and S 1), and that read's value entered
    //   cap_late's first flop two edges earlier.
    //   duty: on a rerun by CTRL.CAL the first rise of dcc_clk comes DCC_SETTLE + 4
    //   cycles after the rise (36 cycles, 230 ns, at the reset value; 5 cycles,
    //   32 ns, at DCC_SETTLE 1), its decision is sampled one cycle later, and the
    //   replica filter has had the whole settle wait; at a bring-up the enable is
    //   high from the reset, and the first sample comes 13 cycles after the edge
    //   that leaves OFF at the smallest waits (BIAS_WAIT 1, one read after 1 cycle,
    //   DCC_SETTLE 1).
    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            cap_det_en <= 1'b1;
            dcc_det_en <= 1'b1;
        end else begin
            cap_det_en <= r_cap_hold || sq == Q_OFF || sq == Q_BIAS ||
                          sq == Q_CAP_WAIT || sq == Q_CAP_READ;
            dcc_det_en <= r_dcc_hold || !(sq == Q_READY || sq == Q_FAILED);
        end
    end
    assign dcc_tout_i = tout_i;
    assign dcc_tout_q = tout_q;


    // ------------------------------------------------------------- tap training
    // The far-end partner's coefficient requests over the back-channel, after the
    // manner of the training frames of 10GBASE-KR (no compliance is claimed). The
    // handshake is four-phase, so tr_valid may come from another clock: it passes
    // two flops (tv_s1, tv_s2); the request fields are read only when tv_s2 shows
    // a new request, two or more wclk edges after tr_valid rose, and must stay
    // stable from tr_valid's rise until tr_ack's. A request seen (tv_s2 high, tr_ack
    // low) is answered at that edge: tr_ack rises with tr_stat_pre/_post, taps and
    // counts change at the same edge, once. tr_ack falls at the edge after tv_s2
    // shows tr_valid low. tr_valid to tr_ack takes three wclk edges either way.
    // Every request is answered (the handshake never stalls); it is applied only
    // while training is active (tr_active):
    //   CTRL.TR_EN set, the sequencer READY (not during bring-up or a duty
    //   calibration, CTRL.CAL's rerun included, not FAILED or OFF), and the session
    //   not ended by a done request (TR_DONE) or the time-out (TR_TOUT).
    // Otherwise both statuses are 0 (not updated) and nothing is counted. A session
    // starts when a CTRL write takes TR_EN from 0 to 1: TR_CNT, TR_DONE, TR_TOUT and
    // TR_RSVD are cleared. Each request taken while active counts in TR_CNT (done
    // and refused ones too); the one that brings it to TR_MAX ends the session with
    // TR_TOUT unless it is a done request, so at most TR_MAX requests are applied.
    // The requests (tr_cmd):
    //   0 update: tr_pre/tr_post each 0 hold, 1 increment, 2 decrement, 3 reserved.
    //     A reserved field refuses the whole request: neither tap moves, both
    //     statuses 0, STATUS.TR_RSVD set, TR_CNT[15:10] counts it. Otherwise the
    //     moves are taken in this order, each against the codes so far:
    //     decrements first (a decrement never breaks the sum), then an increment of
    //     pre, then an increment of post. A decrement at 0 answers 2 (at minimum), an
    //     increment that would leave pre + post > 8 answers 3 (at maximum; this also
    //     bounds each code to 8); that tap keeps its code. So pre + 1 with post - 1
    //     at a sum of 8 moves both, and with both incremented at a sum of 7 pre
    //     moves and post answers at maximum. A hold answers 0, a move 1 (updated).
    //   1 preset: pre 0, post 0 (FFE off, main 16), both statuses 1.
    //   2 initialise: pre and post from TR_INIT (reset pre 0, post 4), both 1.
    //   3 done: nothing moves, both statuses 0; the session ends (TR_DONE).
    //   tr_pre/tr_post are not read for 1, 2 and 3.
    localparam logic [1:0] TC_UPDATE = 2'd0, TC_PRESET = 2'd1, TC_INIT = 2'd2, TC_DONE = 2'd3;
    localparam logic [1:0] TQ_INC = 2'd1, TQ_DEC = 2'd2, TQ_RSVD = 2'd3;
    localparam logic [1:0] TS_NOT = 2'd0, TS_UPD = 2'd1, TS_MIN = 2'd2, TS_MAX = 2'd3;

    logic        tv_s1, tv_s2;           // tr_valid through two flops
    logic        tr_active, tr_take, tr_rsvd_req;
    logic        tr_done, tr_tout, tr_rsvd;
    logic [9:0]  tr_cnt;                 // requests taken in this session
    logic [5:0]  tr_rsvd_n;              // requests refused for a reserved field (saturating)
    logic [1:0]  tr_s_pre, tr_s_post;    // the statuses of the request now seen

    assign tr_active   = r_tr_en && (sq == Q_READY) && !tr_done && !tr_tout;
    assign tr_take     = tv_s2 && !tr_ack && tr_active;
    assign tr_rsvd_req = (tr_cmd == TC_UPDATE) && (tr_pre == TQ_RSVD || tr_post == TQ_RSVD);
    assign tr_apply    = tr_take && !tr_rsvd_req && (tr_cmd != TC_DONE);

    always_comb begin
        tr_new_pre  = r_pre;
        tr_new_post = r_post;
        tr_s_pre    = TS_NOT;
        tr_s_post   = TS_NOT;
        case (tr_cmd)
            TC_PRESET: begin
                tr_new_pre = 4'd0;  tr_new_post = 4'd0;
                tr_s_pre = TS_UPD;  tr_s_post = TS_UPD;
            end
            TC_INIT: begin
                tr_new_pre = r_tr_init_pre;  tr_new_post = r_tr_init_post;
                tr_s_pre = TS_UPD;  tr_s_post = TS_UPD;
            end
            TC_UPDATE: if (!tr_rsvd_req) begin
                // 1. decrements
                if (tr_pre == TQ_DEC) begin
                    if (r_pre == 4'd0) tr_s_pre = TS_MIN;
                    else begin tr_new_pre = r_pre - 4'd1; tr_s_pre = TS_UPD; end
                end
                if (tr_post == TQ_DEC) begin
                    if (r_post == 4'd0) tr_s_post = TS_MIN;
                    else begin tr_new_post = r_post - 4'd1; tr_s_post = TS_UPD; end
                end
                // 2. an increment of pre, against post after its decrement
                if (tr_pre == TQ_INC) begin
                    if (5'(r_pre) + 5'(tr_new_post) >= 5'd8) tr_s_pre = TS_MAX;
                    else begin tr_new_pre = r_pre + 4'd1; tr_s_pre = TS_UPD; end
                end
                // 3. an increment of post, against pre after steps 1 and 2
                if (tr_post == TQ_INC) begin
                    if (5'(tr_new_pre) + 5'(r_post) >= 5'd8) tr_s_post = TS_MAX;
                    else begin tr_new_post = r_post + 4'd1; tr_s_post = TS_UPD; end
                end
            end
            default: ;   // TC_DONE: nothing moves
        endcase
    end

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            tv_s1        <= 1'b0;
            tv_s2        <= 1'b0;
            tr_ack       <= 1'b0;
            tr_stat_pre  <= TS_NOT;
            tr_stat_post <= TS_NOT;
            tr_cnt       <= '0;
            tr_rsvd_n    <= '0;
            tr_done      <= 1'b0;
            tr_tout      <= 1'b0;
            tr_rsvd      <= 1'b0;
        end else begin
            tv_s1 <= tr_valid;
            tv_s2 <= tv_s1;
            if (clr_pulse) tr_rsvd <= 1'b0;
            if (tr_start) begin
                // (tr_active is low in this cycle: TR_EN was 0)
                tr_cnt    <= '0;
                tr_rsvd_n <= '0;
                tr_done   <= 1'b0;
                tr_tout   <= 1'b0;
                tr_rsvd   <= 1'b0;
            end
            if (tr_ack) begin
                if (!tv_s2) tr_ack <= 1'b0;
            end else if (tv_s2) begin
                tr_ack       <= 1'b1;
                tr_stat_pre  <= tr_take ? tr_s_pre  : TS_NOT;
                tr_stat_post <= tr_take ? tr_s_post : TS_NOT;
                if (tr_take) begin
                    tr_cnt <= tr_cnt + 10'd1;
                    if (tr_cmd == TC_DONE)                  tr_done <= 1'b1;
                    else if (11'(tr_cnt) + 11'd1 >= 11'(r_tr_max)) tr_tout <= 1'b1;
                    if (tr_rsvd_req) begin
                        tr_rsvd <= 1'b1;
                        if (tr_rsvd_n != 6'd63) tr_rsvd_n <= tr_rsvd_n + 6'd1;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------- PRBS
    logic [63:0] prbs_word;
    logic [63:0] rx_q;
    logic        chk_lock;
    logic [15:0] chk_err;

    qc_prbs_gen u_gen (.clk(wclk), .rst_n(rst_w_n), .on(r_prbs), .mode(r_gen_pat),
                       .word(prbs_word));

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) rx_q <= '0;
        else        rx_q <= word;
    end
    qc_prbs_chk u_chk (.clk(wclk), .rst_n(rst_w_n), .en(r_chk), .clear(clr_pulse),
                       .mode(r_chk_pat), .rx(rx_q), .locked(chk_lock), .errors(chk_err));

    // ------------------------------------------------------------- 64:32 stage
    // word_q and wtog change on wclk. At the clk312 edge in the middle of a wclk
    // cycle wtog differs from its copy taken at the previous clk312 edge: that edge
    // takes the low half (sent first), the next one (aligned with wclk) the high half.
    logic [63:0] word_q;
    logic        wtog, wtog_312;
    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            word_q <= '0;
            wtog   <= 1'b0;
        end else begin
            word_q <= r_prbs ? prbs_word : word;
            wtog   <= ~wtog;
        end
    end

    logic sel_low;
    assign sel_low = wtog ^ wtog_312;
    always_ff @(posedge clk312 or negedge rst_312_n) begin
        if (!rst_312_n) begin
            wtog_312 <= 1'b0;
            ser_d    <= '0;
        end else begin
            wtog_312 <= wtog;
            ser_d    <= sel_low ? word_q[31:0] : word_q[63:32];
        end
    end

    // ------------------------------------------------------------- read-back
    always_comb begin
        case (reg_addr)
            A_CTRL:    reg_rdata = {2'd0, r_chk_pat, r_gen_pat, r_tr_en, r_chk, 1'b0, r_cap_man,
                                    r_cap_auto, r_dcc_q, r_dcc_i, r_prbs, 1'b0, r_en};
            A_FFE:     reg_rdata = {8'd0, r_post, r_pre};
            A_DCC_I:   reg_rdata = {10'd0, dcc_i};
            A_DCC_Q:   reg_rdata = {10'd0, dcc_q};
            A_SETTLE:  reg_rdata = {4'd0, r_settle};
            A_ENDSTOP: reg_rdata = {8'd0, r_endstop};
            A_STEPS:   reg_rdata = {6'd0, r_steps};
            A_BIAS:    reg_rdata = r_bias;
            A_CAP:     reg_rdata = {r_cap_reads, r_cap_settle};
            A_TRINIT:  reg_rdata = {8'd0, r_tr_init_post, r_tr_init_pre};
            A_TRMAX:   reg_rdata = {6'd0, r_tr_max};
            A_DET:     reg_rdata = {14'd0, r_dcc_hold, r_cap_hold};
            A_STATUS:  reg_rdata = {tr_rsvd, tr_tout, tr_done, tr_active, cap_both, (sq == Q_FAILED), chk_lock, cap_sel,
                                    (sq != Q_OFF && sq != Q_READY && sq != Q_FAILED),
                                    wr_refused, cap_tout, tout_q, tout_i, conv_q, conv_i,
                                    ready};
            A_CHKERR:  reg_rdata = chk_err;
            A_DCCDEC:  reg_rdata = dcc_decisions;
            A_DITH:    reg_rdata = {dith_q, dith_i};
            A_CAPCNT:  reg_rdata = {5'd0, late_s2, read_c1, read_c0, late_c1, late_c0};
            A_TRCNT:   reg_rdata = {tr_rsvd_n, tr_cnt};
            default:   reg_rdata = 16'd0;
        endcase
    end
endmodule
