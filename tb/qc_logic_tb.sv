// qc_logic_tb: self-checking bench of qc_logic (Icarus, -g2012).
//
// The loops are closed around bench models of the analog parts of qc_tx:
//   duty path (tb/qc_dcc_model.sv, one for I and one for Q): the corrector's duty
//     against code, linear from 38.7 % (code 0) to 61.0 % (code 63) plus the
//     input duty error (input duty - 50); a 20 ns first-order replica filter
//     (settled on the case's table when it is set); the comparator:
//     dec = (gain (duty - 50) (swap ? -1 : 1) + offset + noise) > 0, gain 8 mV/%,
//     Gaussian noise from fixed seeds;
//   capture phase: per-phase read patterns: the k-th read the sequencer takes
//     with cap_sel = p (a wclk cycle it spends in Q_CAP_READ) sees bit k of
//     late_pat[p]; cap_late changes 1 ns after the edge of a read, never near one,
//     and is x for 3.6 ns after each change of cap_sel;
//   clocks: a 1.25 GHz CMOS clock divided by 4 (clk312) and by 8 (wclk, rising
//     with every second rising edge of clk312), the dividers held while div_rst
//     is high; every change of cap_sel (either way) stretches one low phase of the
//     1.25 GHz clock by 1.2 ns (to 1.6 ns) at the old clock's second falling edge,
//     as the capture level's glitch-free clock switch does (spice/capture.spice,
//     ckswitch; benches/capsel_flip.py): one clk312 period of 4.4 ns and one wclk
//     period of 7.6 ns. The 1.25 GHz clock runs only while en is 1: en is
//     bias_gen's enable in qc_tx, and the whole clock path is on its vb_clk line.
// The bench counts at the pins and the sequencer's state, in wclk cycles: from the
// edge that leaves OFF to the capture step, every capture wait and each read's distance from the
// last change of cap_sel, from the loop's start to the first rise of dcc_clk and
// between rises, the pairs at the end stops, every clock period.
// Cases (each a fresh reset and bring-up unless said):
//   bringup_from_reset  the host's part alone: rst_n low and released, then one
//              CTRL write (EN, DCC_I, DCC_Q, CAP_AUTO) once wclk runs, READY after it;
//              every wait bounded by periods of the bench's source, so a clock that
//              never starts fails the case
//   clocks_run a check made only when wclk stands still for DEAD_MAX periods of the
//              source with div_rst low: the bench cannot go on and ends there with
//              its summary lines (it then fails; it is not printed otherwise)
//   reg_*      register writes out of range refused and flagged, in-range accepted
//   cap_sel_*  cap_sel is one flop: CAP_AUTO and CAP_MAN written together with the
//              pin's value kept move neither the pin nor the clocks; a change moves
//              the pin once, one cycle after the write, and the clocks once
//   abort_*    CTRL.EN cleared during a calibration powers the macro down: en falls
//              at the edge after the write's, the loop and dcc_clk stop, the clocks
//              stand still; rst_n brings it back (en high, wclk running, the duty
//              code writable, a bring-up READY)
//   pdn_*      CTRL.EN 0 then 1 at two successive edges: en falls once and stays low
//   dcc_*      duty calibration from 45 % and 55 % inputs, offsets 0 and +-20 mV:
//              both channels converge within one code of the table's 50 % code
//              (the code nearest 50 %) and a duty error under 0.5 %; the bias wait
//              (BIAS_WAIT), the settle waits (DCC_SETTLE) and DCC_DEC counted; I
//              alone (Q keeps its code); CTRL.CAL reruns the calibration
//   timing_*   BIAS_WAIT and DCC_SETTLE written (37 and 7, 1 and 200): the waits follow
//   race_*     DCC_I / DCC_Q written in the cycle before the loop's start, in its
//              cycle (both applied: the search starts from the written code) and
//              in the cycle after (refused, WR_REFUSED)
//   range_*    input duties of 35 % and 65 %, beyond the corrector's range: the
//              channel times out, is flagged and does not report convergence;
//              DCC_ENDSTOP pairs at the end stop (8 by reset, 3 written)
//   steps_*    DCC_STEPS 5 and 9: each channel takes exactly that many steps, then
//              times out; bring-up FAILED
//   cap_*      capture phase, N reads per phase: the phase with fewer late reads
//              kept, phase 0 fewer and phase 1 fewer, each with either phase tried
//              first (a swapped choice fails both); a tie keeps the first phase;
//              never late (the other phase is not read); one phase clean; all
//              late (CAP_TOUT and CAP_BOTH flagged, bring-up still READY); the
//              read count from CAP_CFG[15:12]; the step's length and each wait in
//              cycles; a counting word stream through the step's two clock
//              stretches; CAP_AUTO off; CAP_CFG writes out of range refused
//   order_*    the 64:32 stage sends word[0] first, then word[1], ... word[63]
//   prbs_*     the generator against the first 254 bits of prbs7() (tests/cases)
//   chk_*      the checker on the looped-back generator stream, 6 errors injected
//   pat_*      CTRL's pattern fields: reset PRBS7, read back, the value 3 refused
//   prbs15_*, prbs31_*  the generator (GEN_PAT 1, 2) against the recurrences
//              b[k] = b[k-14] XOR b[k-15] and b[k] = b[k-28] XOR b[k-31], written
//              here as arrays from an all-ones start: 33,024 bits of PRBS15 (one
//              period and more; the reference's period 32,767 and none shorter
//              among its divisors), 8,192 bits of PRBS31
//   prbs_switch_zero_recovers  GEN_PAT changed from PRBS31 to PRBS7 while on, at a
//              state whose seven newest bits are zero: one zero word, then PRBS7
//              from its seed (tests/cases/prbs7_254.txt)
//   chk15_*, chk31_*  the checker (CHK_PAT) on the reference streams: locked with
//              no error by word 38, 6 injected errors counted; on the other
//              pattern never locked
//   tr_*       tap training through a partner model at the tr_* ports (four-phase,
//              tr_valid between wclk edges): the registers (TR_INIT, TR_MAX, TR_CNT,
//              ranges refused); training off (FFE writes work, a request answered
//              "not updated", nothing changes); fields without tr_valid (no
//              answer); every status: updated, at minimum at 0, at maximum at 8 and
//              at pre + post > 8, both taps in one request (decrements first, then
//              pre, then post), preset, initialise from TR_INIT, reserved fields
//              (the request refused, TR_RSVD, counted); FFE, TR_INIT and TR_MAX
//              writes refused with TR_EN; two requests back to back and tr_valid
//              held 40 cycles (each applied once: one change at the pins); done
//              (TR_DONE, later requests not applied); the time-out at TR_MAX 5
//              (TR_TOUT, the sixth not applied); requests in the bias wait and while
//              the duty loop runs (bring-up and CTRL.CAL's rerun) refused, applied
//              once READY, the calibration converged; three wclk edges from
//              tr_valid to tr_ack each way. Each request's check compares the
//              statuses, FFE, the thermometer pins, TR_CNT and the pin changes
//   clk_*      over the whole bench: one stretch per change of cap_sel, both ways,
//              no glitch, no clock period but 6.4 / 3.2 ns and 7.6 / 4.4 ns
//   det_*, *_cap_det_*, *_dcc_det_*  the detector enables (cap_det_en, dcc_det_en)
//              against a bench model of the detectors' power (cap_late and the
//              decisions are x while an enable is low and for T_DET_ON = 20 ns
//              after it rises): both 1 in every reset and out of it; after every
//              bring-up that runs the duty loop (the dcc_*, cap_*, range_*, steps_*
//              cases, converged and timed out, CAP_AUTO on and off) cap_det_en fell
//              once, at the edge after the capture step ended and after its last
//              read (1 cycle after it when the step ends at a read, S + 4 = 68 when
//              it ends going back to the first phase), and dcc_det_en once, at the
//              edge after the loop ended, after its last decision and after
//              cap_det_en; no read or decision unknown; CTRL.CAL's rerun raises
//              dcc_det_en with loop_start, 36 cycles before the first dcc_clk; at
//              the smallest waits neither rises at a bring-up (both high from the
//              reset) and the first read comes 6 cycles, the first decision 13,
//              after the edge that leaves OFF; DET (0x0B) resets to 0, its hold bits set before a bring-up
//              keep each enable high through it, CAP_CNT.CAP_LATE then reads
//              cap_late (1, then 0), released or set after it each enable moves at
//              the edge after the write's, writes with bit 2 or bit 15 set refused
// Plusarg: +prbs=FILE, the reference bits (tests/cases/prbs7_254.txt).
// Output: "CHECK name PASS|FAIL detail" for every check, "MISS name detail" for each
// failed one, "FIGURE calib_timeout_flagged N", and "DONE checks=N failures=N" last.
`timescale 1ns/1ps
module qc_logic_tb;
    // ------------------------------------------------------------ clocks
    // ck1g is the 1.25 GHz CMOS clock that feeds the dividers (0.4 ns half-periods;
    // it runs from time 0). The capture level's glitch-free clock multiplexer,
    // driven by cap_sel, gives it one low phase 1.2 ns longer (2 T = 1.6 ns in all,
    // T = 0.8 ns), starting at the old clock's second falling edge after every change
    // of cap_sel in either direction (the clocks only ever move later;
    // benches/capsel_flip.py at four corners, schematic): every later edge of clk312
    // and wclk comes 1.2 ns later, so one clk312 period lasts 4.4 ns instead of 3.2
    // and one wclk period 7.6 ns instead of 6.4.
    // Each event of cap_sel counts as a change here, so a glitch moves the clocks too.
    // Dividers: clk312 toggles at every second rising edge of ck1g, wclk at every
    // rising edge of clk312 (rising with every second one); both are held low while
    // div_rst is high (or unknown).
    // Power: qc_tx's en is bias_gen's enable, and every stage of the clock path
    // (clk_in, dcc_corr, the clock tree, cml_div2r, capture's latches) sits on
    // bias_gen's vb_clk: with en low there is no 1.25 GHz clock, so no clk312 and
    // no wclk. ck1g therefore has a high phase only while en is 1; the bench's I
    // clock runs regardless.
    logic rst_n;                  // x until the first reset: its fall is an edge
    logic div_rst;
    logic en;                     // qc_logic's output to qc_tx's bias enable
    // periods of the source since the last rising edge of wclk (while div_rst is low)
    localparam integer DEAD_MAX = 1000;     // 800 ns: over 100 wclk periods
    integer dead_n = 0;
    logic ck1g = 1'b0, clk312 = 1'b0, wclk = 1'b0;
    logic div_ph = 1'b0;
    integer stretch_wait = 0;     // ck1g cycles to the stretched low phase; 0: none pending
    integer n_stretches = 0;      // stretched low phases of ck1g
    // watchdog by count: half-periods of the source (the whole bench needs about
    // 1,280,000); past the bound the bench stops without its DONE line
    integer half_periods = 0;
    initial forever begin
        #0.4 ck1g = (en === 1'b1);
        #0.4 ck1g = 1'b0;
        half_periods += 2;
        // wclk standing still with div_rst low: no wait of the bench (they are on
        // wclk) would ever end, so the bench fails the check clocks_run and ends with
        // its summary lines (dead_end)
        if (div_rst === 1'b0) begin
            dead_n++;
            if (dead_n > DEAD_MAX) dead_end();
        end else dead_n = 0;
        if (stretch_wait > 0) begin
            stretch_wait--;
            if (stretch_wait == 0) begin
                #1.2;
                n_stretches++;
            end
        end
        if (half_periods > 8000000) begin
            $display("ERROR watchdog: %0d ck1g half-periods, the bench did not end", half_periods);
            $finish;
        end
    end
    always @(posedge ck1g or posedge div_rst) begin
        if (div_rst !== 1'b0) begin
            div_ph <= 1'b0;
            clk312 <= 1'b0;
        end else begin
            div_ph <= ~div_ph;
            if (div_ph) clk312 <= ~clk312;
        end
    end
    always @(posedge clk312) wclk <= ~wclk;
    always @(posedge div_rst) wclk <= 1'b0;
    always @(posedge wclk) dead_n = 0;

    // ------------------------------------------------------------ DUT
    logic [63:0] word = '0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0, reg_rdata;
    logic        ready, dcc_tout_i, dcc_tout_q, cap_tout, wr_refused;
    logic [31:0] ser_d;
    logic [7:0]  ffe_pre, ffe_post;
    logic [5:0]  dcc_i, dcc_q;
    logic        dcc_clk, dcc_swap, dcc_i_dec, dcc_q_dec, cap_sel, cap_late;
    logic        cap_det_en, dcc_det_en;
    logic        mi_dec, mq_dec;       // the comparator models' decisions, before the power gate
    logic        tr_valid = 1'b0, tr_ack;
    logic [1:0]  tr_cmd = 2'd0, tr_pre = 2'd0, tr_post = 2'd0, tr_stat_pre, tr_stat_post;
    logic [15:0] late_pat [0:1];
    integer      rd_idx [0:1];
    integer      cap_cycles = 0;       // wclk cycles the sequencer spent in the capture step
    initial begin
        late_pat[0] = 16'h0000; late_pat[1] = 16'h0000;
        rd_idx[0] = 0; rd_idx[1] = 0;
    end
    // the detector shows the new phase at most 3.6 ns after a change of cap_sel
    // (the slowest figure of benches/capture_tran.py, ss corners, schematic); the
    // model's cap_late is x until then, so a read taken too early reads x
    real    t_stale_end = 0.0;
    logic   cap_stale = 1'b0;
    always @(cap_sel) t_stale_end = $realtime + 3.6;
    always begin
        @(cap_sel);
        cap_stale = 1'b1;
        t_stale_end = $realtime + 3.6;
        // (half a picosecond of slack: a delay that rounds to 0 would never end)
        while ($realtime < t_stale_end - 0.0005) #(t_stale_end - $realtime);
        cap_stale = 1'b0;
    end
    // Detector power (the bias switches that cap_det_en and dcc_det_en drive in
    // qc_tx): a detector's output is x while its enable is low and for T_DET_ON ns
    // after it rises (a bench figure standing for the switches' "nanoseconds", with
    // room: the logic's earliest use comes 25.6 ns after a rise). A comparator
    // decision is x also when the detector was not on at its evaluation (the rise
    // of dcc_clk). A pulse of an enable shorter than T_DET_ON never turns it on.
    localparam integer T_DET_ON = 20;
    wire  #(T_DET_ON, 0) cap_det_ok = (cap_det_en === 1'b1);
    wire  #(T_DET_ON, 0) dcc_det_ok = (dcc_det_en === 1'b1);
    logic dcc_eval_ok = 1'b0;
    always @(posedge dcc_clk) dcc_eval_ok = dcc_det_ok;
    always @(negedge dcc_det_ok) dcc_eval_ok = 1'b0;
    assign cap_late = (cap_stale || !cap_det_ok) ? 1'bx
                                : late_pat[cap_sel][rd_idx[cap_sel] > 15 ? 15 : rd_idx[cap_sel]];
    assign dcc_i_dec = (dcc_det_ok && dcc_eval_ok) ? mi_dec : 1'bx;
    assign dcc_q_dec = (dcc_det_ok && dcc_eval_ok) ? mq_dec : 1'bx;

    qc_logic dut (.*);

    qc_dcc_model mi (.code(dcc_i), .dcc_clk, .dcc_swap, .dec(mi_dec));
    qc_dcc_model mq (.code(dcc_q), .dcc_clk, .dcc_swap, .dec(mq_dec));

    // wclk rising edges since time 0: every count of cycles below is a difference
    // of two of these
    // (counted at the falling edges, so that at a rising edge and at the changes it
    // makes every reader sees the same count)
    integer wclk_n = 0;
    real    t_wclk_rise = -1.0;
    always @(negedge wclk) wclk_n++;
    always @(posedge wclk) t_wclk_rise = $realtime;

    // a read of cap_late is the edge that ends a cycle in Q_CAP_READ: the model
    // moves the phase on the cap_sel pin to its next pattern bit 1 ns later.
    // Each Q_CAP_WAIT run is recorded (cap_wait[]), and each read's distance in
    // wclk cycles from the last change of the cap_sel pin (sel_to_read_min).
    integer cap_wait [0:63];
    integer n_cap_wait = 0, cap_run = 0;
    integer sel_change_n = -1000000;   // wclk_n of the last change of the cap_sel pin
    integer sel_to_read_min = 1000000;
    always @(posedge wclk) begin : cap_model
        integer ph;
        if (dut.sq == dut.Q_CAP_WAIT || dut.sq == dut.Q_CAP_READ) cap_cycles++;
        if (dut.sq == dut.Q_CAP_WAIT) cap_run++;
        else if (cap_run > 0) begin
            if (n_cap_wait < 64) cap_wait[n_cap_wait] = cap_run;
            n_cap_wait++;
            cap_run = 0;
        end
        if (dut.sq == dut.Q_CAP_READ) begin
            if (wclk_n - sel_change_n < sel_to_read_min) sel_to_read_min = wclk_n - sel_change_n;
            ph = cap_sel;
            #1.0 rd_idx[ph] = rd_idx[ph] + 1;
        end
    end

    // cap_sel: every event while rst_n is high (n_sel_events, each one moves the
    // clocks), its changes sampled after every wclk edge (n_sel_up, n_sel_down),
    // events that are not at a wclk edge or do not change the value (glitches)
    integer n_sel_events = 0, n_sel_up = 0, n_sel_down = 0, n_sel_glitch = 0;
    logic   sel_ev_last = 1'b0, sel_smp = 1'b0;
    always @(cap_sel) begin
        if (rst_n === 1'b1 && div_rst === 1'b0) begin
            n_sel_events++;
            stretch_wait = 2;
            if ($realtime != t_wclk_rise || cap_sel === sel_ev_last || $isunknown(cap_sel))
                n_sel_glitch++;
            sel_change_n = wclk_n;
        end
        sel_ev_last = cap_sel;
    end
    always @(posedge wclk) begin
        #0.2;
        if (cap_sel === 1'b1 && sel_smp === 1'b0) n_sel_up++;
        if (cap_sel === 1'b0 && sel_smp === 1'b1) n_sel_down++;
        sel_smp = cap_sel;
    end
    always @(negedge rst_n) begin sel_smp = 1'b0; sel_ev_last = 1'b0; end

    // the detector enables at the pins, in wclk cycles (wclk_n of each change; a
    // change at a rising edge counts that edge's number): rises and falls while
    // rst_n is high (det_clear() zeroes the counts), the edge at which the
    // sequencer left the capture step (cap_end_n: into Q_DCC_START) and the one at
    // which the duty loop's wait ended (loop_end_n: Q_DCC_WAIT into READY or
    // FAILED), the edges of the first and last reads of cap_late (the edge that
    // ends a Q_CAP_READ cycle) and of the last decision sample (P3 of the loop),
    // reads and samples that took an unknown value, and the enables' values in
    // reset (det_reset_bad counts a reset, during or just after it, with an enable
    // not 1)
    integer n_cap_rise = 0, n_cap_fall = 0, n_dcc_rise = 0, n_dcc_fall = 0;
    integer cap_rise_n = -1, cap_fall_n = -1, dcc_rise_n = -1, dcc_fall_n = -1;
    // (off_exit_n: the edge at which the sequencer left OFF, a bring-up's start)
    integer cap_end_n = -1, loop_end_n = -1, loop_start_n = -1, off_exit_n = -1;
    integer cap_rd_first_n = -1, cap_rd_last_n = -1, cap_rd_x = 0;
    integer dcc_smp_first_n = -1, dcc_smp_last_n = -1, dcc_smp_x = 0;
    integer dclk_first_n = -1;
    integer n_resets = 0, det_reset_bad = 0;
    logic [2:0] sq_prev = '0;
    task automatic det_clear;
        n_cap_rise = 0; n_cap_fall = 0; n_dcc_rise = 0; n_dcc_fall = 0;
        cap_rise_n = -1; cap_fall_n = -1; dcc_rise_n = -1; dcc_fall_n = -1;
        cap_end_n = -1; loop_end_n = -1; loop_start_n = -1; off_exit_n = -1;
        cap_rd_first_n = -1; cap_rd_last_n = -1; cap_rd_x = 0;
        dcc_smp_first_n = -1; dcc_smp_last_n = -1; dcc_smp_x = 0;
        dclk_first_n = -1;
    endtask
    always @(cap_det_en) if (rst_n === 1'b1) begin
        if (cap_det_en === 1'b1) begin n_cap_rise++; cap_rise_n = wclk_n; end
        else begin n_cap_fall++; cap_fall_n = wclk_n; end
    end
    always @(dcc_det_en) if (rst_n === 1'b1) begin
        if (dcc_det_en === 1'b1) begin n_dcc_rise++; dcc_rise_n = wclk_n; end
        else begin n_dcc_fall++; dcc_fall_n = wclk_n; end
    end
    always @(dut.sq) begin
        // (from Q_BIAS when CAP_AUTO is 0: no capture step)
        if ((sq_prev == dut.Q_BIAS || sq_prev == dut.Q_CAP_WAIT || sq_prev == dut.Q_CAP_READ) &&
            dut.sq == dut.Q_DCC_START)
            cap_end_n = wclk_n;
        if (sq_prev == dut.Q_DCC_WAIT && (dut.sq == dut.Q_READY || dut.sq == dut.Q_FAILED))
            loop_end_n = wclk_n;
        if (sq_prev == dut.Q_OFF && dut.sq == dut.Q_BIAS) off_exit_n = wclk_n;
        sq_prev = dut.sq;
    end
    always @(posedge wclk) begin
        // (values before this edge's changes: the cycle that ends here)
        if (dut.sq == dut.Q_CAP_READ) begin
            if (cap_rd_first_n < 0) cap_rd_first_n = wclk_n;
            cap_rd_last_n = wclk_n;
            if ($isunknown(dut.late_s2)) cap_rd_x++;
        end
        if (dut.u_dcc.seq == 2'd2 && dut.u_dcc.phase == 3'd3) begin   // S_DECIDE, P3
            if (dcc_smp_first_n < 0) dcc_smp_first_n = wclk_n;
            dcc_smp_last_n = wclk_n;
            if ($isunknown(dcc_i_dec) || $isunknown(dcc_q_dec)) dcc_smp_x++;
        end
        if (dut.loop_start) loop_start_n = wclk_n - 1;   // the edge that raised it
    end
    always @(posedge dcc_clk) if (dclk_first_n < 0) dclk_first_n = wclk_n;
    // en's falls while rst_n is high (cleared by each reset) and the edge of the last
    integer n_en_fall = 0, en_fall_n = -1;
    always @(negedge en) if (rst_n === 1'b1) begin n_en_fall++; en_fall_n = wclk_n; end

    // clock periods: normal (6.4 / 3.2 ns), stretched (7.6 / 4.4 ns) or anything else
    real    t_w = -1.0, t_c = -1.0;
    integer n_w_long = 0, n_w_odd = 0, n_c_long = 0, n_c_odd = 0, n_w_norm = 0;
    always @(posedge wclk) begin
        if (t_w >= 0.0) begin
            if ($realtime - t_w > 6.39 && $realtime - t_w < 6.41) n_w_norm++;
            else if ($realtime - t_w > 7.59 && $realtime - t_w < 7.61) n_w_long++;
            else n_w_odd++;
        end
        t_w = $realtime;
    end
    always @(posedge clk312) begin
        if (t_c >= 0.0) begin
            if ($realtime - t_c > 4.39 && $realtime - t_c < 4.41) n_c_long++;
            else if (!($realtime - t_c > 3.19 && $realtime - t_c < 3.21)) n_c_odd++;
        end
        t_c = $realtime;
    end
    always @(posedge div_rst) begin t_w = -1.0; t_c = -1.0; end

    // the bias wait: wclk cycles in Q_BIAS before the capture step (or the duty
    // step when CAP_AUTO is 0) begins, counted from the edge that leaves OFF (the
    // edge after the CTRL.EN write's) (bias_cycles)
    integer bias_cnt = 0, bias_cycles = -1;
    bit     bias_open = 1'b0;
    always @(posedge wclk) begin
        if (dut.sq == dut.Q_OFF) begin
            bias_cnt = 0;
            bias_open = 1'b1;
        end else if (bias_open) begin
            if (dut.sq == dut.Q_BIAS) bias_cnt++;
            else begin
                bias_cycles = bias_cnt;
                bias_open = 1'b0;
            end
        end
    end

    // the duty loop seen at its pins, per calibration (cleared at each start of the
    // loop): wclk cycles from the start to the first rise of dcc_clk, between the
    // two rises of a pair and between pairs; the code of I and Q at the first
    // decision (the search's start code); pairs taken at the end stops
    integer dl_start_n = 0, dl_rises = 0, dl_last_n = 0, dl_first = -1;
    integer dl_in_min = 0, dl_in_max = 0, dl_gap_min = 0, dl_gap_max = 0;
    integer dl_code_i0 = -1, dl_code_q0 = -1, dl_pairs_i63 = 0, dl_pairs_q0 = 0;
    always @(posedge wclk) begin
        if (dut.loop_start) begin
            dl_start_n = wclk_n;
            dl_rises = 0; dl_first = -1;
            dl_in_min = 1000000; dl_in_max = -1; dl_gap_min = 1000000; dl_gap_max = -1;
            dl_code_i0 = -1; dl_code_q0 = -1; dl_pairs_i63 = 0; dl_pairs_q0 = 0;
        end
    end
    always @(posedge dcc_clk) begin
        if (dl_rises == 0) begin
            dl_first = wclk_n - dl_start_n;
            dl_code_i0 = dcc_i;
            dl_code_q0 = dcc_q;
        end else if (dl_rises % 2 == 1) begin
            // the second decision of a pair
            if (wclk_n - dl_last_n < dl_in_min) dl_in_min = wclk_n - dl_last_n;
            if (wclk_n - dl_last_n > dl_in_max) dl_in_max = wclk_n - dl_last_n;
        end else begin
            if (wclk_n - dl_last_n < dl_gap_min) dl_gap_min = wclk_n - dl_last_n;
            if (wclk_n - dl_last_n > dl_gap_max) dl_gap_max = wclk_n - dl_last_n;
        end
        if (dl_rises % 2 == 1 && dcc_i == 6'd63) dl_pairs_i63++;
        if (dl_rises % 2 == 1 && dcc_q == 6'd0)  dl_pairs_q0++;
        dl_last_n = wclk_n;
        dl_rises++;
    end

    // the 64:32 stage across stretched clock periods: while stream_on, word carries
    // {2k + 1, 2k} for k = 1000, 1001, ... (new each wclk cycle), so the groups on
    // ser_d, once 2000 has come, must count up by one at every clk312 edge
    bit          stream_on = 1'b0, stream_seen = 1'b0;
    integer      stream_k = 1000, stream_groups = 0, stream_errs = 0;
    logic [31:0] stream_last;
    always @(posedge wclk) begin
        if (stream_on) begin
            #1.0;
            word = {32'(2 * stream_k + 1), 32'(2 * stream_k)};
            stream_k++;
        end
    end
    always @(posedge clk312) begin
        #0.3;
        if (stream_on) begin
            if (!stream_seen && ser_d == 32'd2000) stream_seen = 1'b1;
            else if (stream_seen) begin
                stream_groups++;
                if (ser_d !== stream_last + 32'd1) stream_errs++;
            end
            stream_last = ser_d;
        end
    end

    // ------------------------------------------------------------ checks
    integer n_checks = 0, n_fail = 0;
    task automatic check(input string name, input bit ok, input string detail);
        n_checks++;
        $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
        if (!ok) begin
            n_fail++;
            $display("MISS %s %s", name, detail);
        end
    endtask

    // the bench cannot go on: wclk stood still for DEAD_MAX periods of the source
    // with div_rst low (a macro whose clocks never started or stopped)
    bit figure_done = 1'b0;
    task automatic dead_end;
        check("clocks_run", 1'b0,
              $sformatf("no rising edge of wclk for %0d periods of the source with div_rst low: en=%b rst_n=%b sequencer state=%0d at %.1f ns",
                        DEAD_MAX, en, rst_n, dut.sq, $realtime));
        if (!figure_done) $display("FIGURE calib_timeout_flagged 0");
        $display("DONE checks=%0d failures=%0d", n_checks, n_fail);
        $finish;
    endtask

    // up to max_osc periods of the source for n rising edges of wclk: ok says whether
    // they came; with the clocks running it returns at the n-th edge
    task automatic wclk_rises(input integer n, input integer max_osc, output bit ok);
        ok = 1'b0;
        fork begin
            fork
                begin repeat (n) @(posedge wclk); ok = 1'b1; end
                begin repeat (max_osc) #0.8; end
            join_any
            disable fork;
        end join
    endtask

    // register access on wclk
    task automatic wr(input logic [7:0] a, input logic [15:0] d);
        @(negedge wclk);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge wclk);
        reg_we = 1'b0;
    endtask
    // the same, giving wclk_n of the edge that takes the write
    task automatic wr_at(input logic [7:0] a, input logic [15:0] d, output integer n);
        @(negedge wclk);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(posedge wclk);
        n = wclk_n;
        @(negedge wclk);
        reg_we = 1'b0;
    endtask
    // a read that needs no clock (combinational read-back), for a macro whose
    // clocks may stand still
    task automatic rd_ok(input logic [7:0] a, output logic [15:0] d);
        reg_addr = a;
        #0.5 d = reg_rdata;
    endtask
    task automatic rd(input logic [7:0] a, output logic [15:0] d);
        @(negedge wclk);
        reg_addr = a;
        #0.5 d = reg_rdata;
    endtask

    // ------------------------------------------------------------ duty tables
    real gain = 8.0;
    task automatic set_duty(input real din_i, input real din_q, input real off_i,
                            input real off_q, input real noise, input integer seed);
        for (int k = 0; k < 64; k++) begin
            mi.duty_tab[k] = 38.7 + 22.3 * k / 63.0 + (din_i - 50.0);
            mq.duty_tab[k] = 38.7 + 22.3 * k / 63.0 + (din_q - 50.0);
        end
        mi.gain_mv = gain; mq.gain_mv = gain;
        mi.offset_mv = off_i; mq.offset_mv = off_q;
        mi.noise_mv = noise; mq.noise_mv = noise;
        mi.seed = seed; mq.seed = seed + 1;
        // the replica filters start settled on the new tables (the bias wait alone
        // is 6.6 us, over 300 time constants); without this they would keep the old
        // table's duty until the code first moves
        settle_filter();
    endtask
    task automatic settle_filter;
        if (!$isunknown(dcc_i)) begin mi.f0 = mi.duty_tab[dcc_i]; mi.target = mi.f0; mi.t0 = $realtime; end
        if (!$isunknown(dcc_q)) begin mq.f0 = mq.duty_tab[dcc_q]; mq.target = mq.f0; mq.t0 = $realtime; end
    endtask

    // the table's 50 % point as a code (linear table), and the code nearest it
    function automatic real c50(input real din);
        c50 = (50.0 - (38.7 + din - 50.0)) * 63.0 / 22.3;
    endfunction
    function automatic integer n50(input real din);
        n50 = $rtoi(c50(din) + 0.5);
    endfunction

    bit     reset_clocks;             // wclk ran after the last release of rst_n
    task automatic do_reset;
        rst_n = 1'b0;
        n_en_fall = 0; en_fall_n = -1;
        rd_idx[0] = 0; rd_idx[1] = 0;
        cap_cycles = 0;
        n_cap_wait = 0; cap_run = 0;
        sel_to_read_min = 1000000;
        bias_cycles = -1;
        det_clear();
        n_resets++;
        #20;
        // in reset, no clock running: both detectors on
        if (cap_det_en !== 1'b1 || dcc_det_en !== 1'b1) det_reset_bad++;
        rst_n = 1'b1;
        // (bounded: with no clock the reset's checks fail and the bench goes on to
        // its own verdict; see clocks_run)
        wclk_rises(4, 200, reset_clocks);
        // out of reset, the sequencer OFF: still on, no change at the pins
        #0.5;
        if (cap_det_en !== 1'b1 || dcc_det_en !== 1'b1 || n_cap_fall != 0 || n_dcc_fall != 0)
            det_reset_bad++;
    endtask

    // the detector enables after one bring-up (or CTRL.CAL's rerun) that ran the
    // duty loop, from det_clear(): cap_det_en fell once, at the edge after the
    // sequencer left the capture step and after the step's last read (none of them
    // unknown), and never rose (want_cap_fall 0: held, never fell); dcc_det_en fell
    // once, at the edge after the loop's wait ended, after its last decision
    // sample (none unknown), and after cap_det_en (want_dcc_fall 0: held)
    task automatic check_det(input string name, input bit want_cap_fall, input bit want_dcc_fall);
        // (the enables follow the state one edge late: a bring-up is seen finished
        // at the edge into READY or FAILED, the fall comes at the next)
        repeat (2) @(posedge wclk);
        #0.5;
        if (want_cap_fall)
            check({name, "_cap_det_off"}, cap_det_en === 1'b0 && n_cap_fall == 1 && n_cap_rise == 0 &&
                  cap_end_n > 0 && cap_fall_n == cap_end_n + 1 && cap_fall_n > cap_rd_last_n && cap_rd_x == 0,
                  $sformatf("cap_det_en=%b falls=%0d rises=%0d fall at step end +%0d (want 1), %0d after the last read, unknown reads=%0d",
                            cap_det_en, n_cap_fall, n_cap_rise, cap_fall_n - cap_end_n,
                            cap_fall_n - cap_rd_last_n, cap_rd_x));
        else
            check({name, "_cap_det_held"}, cap_det_en === 1'b1 && n_cap_fall == 0 && cap_rd_x == 0,
                  $sformatf("cap_det_en=%b falls=%0d unknown reads=%0d", cap_det_en, n_cap_fall, cap_rd_x));
        if (want_dcc_fall)
            check({name, "_dcc_det_off"}, dcc_det_en === 1'b0 && n_dcc_fall == 1 &&
                  loop_end_n > 0 && dcc_fall_n == loop_end_n + 1 && dcc_fall_n > dcc_smp_last_n &&
                  dcc_smp_last_n > 0 && dcc_smp_x == 0 && (!want_cap_fall || dcc_fall_n > cap_fall_n),
                  $sformatf("dcc_det_en=%b falls=%0d fall at loop end +%0d (want 1), %0d after the last decision, unknown decisions=%0d, %0d after cap_det_en's fall",
                            dcc_det_en, n_dcc_fall, dcc_fall_n - loop_end_n, dcc_fall_n - dcc_smp_last_n,
                            dcc_smp_x, dcc_fall_n - cap_fall_n));
        else
            check({name, "_dcc_det_held"}, dcc_det_en === 1'b1 && n_dcc_fall == 0 && dcc_smp_x == 0,
                  $sformatf("dcc_det_en=%b falls=%0d unknown decisions=%0d", dcc_det_en, n_dcc_fall, dcc_smp_x));
    endtask

    // bring up with CTRL = EN | DCC_I | DCC_Q | CAP_AUTO and wait (bounded) for the end
    integer cyc;
    task automatic bring_up(output bit finished);
        bring_up_ctrl(16'h0039, finished);
    endtask
    task automatic bring_up_ctrl(input logic [15:0] ctrl, output bit finished);
        wr(8'h00, ctrl);
        wait_done(finished);
    endtask
    // up to 200,000 wclk cycles (counted in cyc) until the sequencer is ready or failed
    task automatic wait_done(output bit finished);
        cyc = 0;
        finished = 1'b0;
        while (cyc < 200000 && !finished) begin
            @(posedge wclk);
            cyc++;
            finished = ready || dut.sq == dut.Q_FAILED;
        end
    endtask

    // one calibration case with duty and offset checks on both channels
    task automatic dcc_case(input string name, input real din_i, input real din_q,
                            input real off_i, input real off_q, input real noise,
                            input integer seed);
        bit fin;
        real ci, cq, di, dq;
        logic [15:0] st;
        set_duty(din_i, din_q, off_i, off_q, noise, seed);
        do_reset();
        mi.violations = 0; mq.violations = 0;
        bring_up(fin);
        rd(8'h10, st);
        ci = c50(din_i); cq = c50(din_q);
        di = mi.duty_tab[dcc_i]; dq = mq.duty_tab[dcc_q];
        check({name, "_finished"}, fin, $sformatf("cycles=%0d", cyc));
        check({name, "_ready"}, ready && st[0] && !st[10], $sformatf("status=%h", st));
        check({name, "_conv"}, st[1] && st[2] && !st[3] && !st[4], $sformatf("status=%h", st));
        // within one code step of the table's 50 % code (the code nearest 50 %)
        check({name, "_code_i"}, dcc_i >= n50(din_i) - 1 && dcc_i <= n50(din_i) + 1,
              $sformatf("code_i=%0d table 50%% point=%.2f (code %0d)", dcc_i, ci, n50(din_i)));
        check({name, "_code_q"}, dcc_q >= n50(din_q) - 1 && dcc_q <= n50(din_q) + 1,
              $sformatf("code_q=%0d table 50%% point=%.2f (code %0d)", dcc_q, cq, n50(din_q)));
        check({name, "_duty_i"}, di > 49.5 && di < 50.5, $sformatf("duty_i=%.3f", di));
        check({name, "_duty_q"}, dq > 49.5 && dq < 50.5, $sformatf("duty_q=%.3f", dq));
        check({name, "_protocol"}, mi.violations == 0 && mq.violations == 0,
              $sformatf("comparator timing violations=%0d", mi.violations + mq.violations));
        check_timing(name, 1024, 32);
        check_det(name, 1'b1, 1'b1);
    endtask

    // the timed waits of one bring-up against the register values: BIAS_WAIT
    // cycles from the edge that leaves OFF to the capture step; from the loop's start DCC_SETTLE
    // + 3 cycles to the first rise of dcc_clk (the settle wait, then P0 .. P2);
    // 5 cycles between the two rises of a pair; DCC_SETTLE + 6 from a pair's second
    // rise to the next pair's first (P3, P4, the update, the settle wait, P0 .. P2);
    // DCC_DEC equal to the rises of dcc_clk, two a pair
    task automatic check_timing(input string name, input integer bias, input integer settle);
        logic [15:0] dec;
        rd(8'h12, dec);
        check({name, "_bias_wait"}, bias_cycles == bias,
              $sformatf("cycles from leaving OFF to the capture step=%0d (BIAS_WAIT %0d)", bias_cycles, bias));
        check({name, "_settle"}, dl_first == settle + 3 && dl_in_min == 5 && dl_in_max == 5 &&
              dl_gap_min == settle + 6 && dl_gap_max == settle + 6,
              $sformatf("cycles start to first decision=%0d (want %0d), in a pair %0d..%0d (want 5), between pairs %0d..%0d (want %0d)",
                        dl_first, settle + 3, dl_in_min, dl_in_max, dl_gap_min, dl_gap_max, settle + 6));
        check({name, "_decisions"}, dl_rises > 2 && dl_rises % 2 == 0 && dec == 16'(dl_rises),
              $sformatf("DCC_DEC=%0d dcc_clk rises=%0d", dec, dl_rises));
    endtask

    // one capture case: patterns per phase, the CTRL of the bring-up, and the known
    // answer: the kept cap_sel, CAP_BOTH, CAP_TOUT, CAP_CNT and the reads per phase
    task automatic cap_case(input string name, input logic [15:0] ctrl,
                            input logic [15:0] pat0, input logic [15:0] pat1,
                            input logic want_sel, input logic want_both,
                            input logic want_tout, input logic [9:0] want_cnt,
                            input integer want_rd0, input integer want_rd1);
        bit fin;
        logic [15:0] st, cnt;
        late_pat[0] = pat0; late_pat[1] = pat1;
        do_reset();
        bring_up_ctrl(ctrl, fin);
        rd(8'h10, st);
        rd(8'h14, cnt);
        check({name, "_ready"}, fin && ready && st[0] && !st[10],
              $sformatf("finished=%b status=%h", fin, st));
        check({name, "_sel"}, cap_sel == want_sel && st[8] == want_sel,
              $sformatf("cap_sel=%b (want %b) status=%h", cap_sel, want_sel, st));
        check({name, "_flags"}, st[11] == want_both && st[5] == want_tout && cap_tout == want_tout,
              $sformatf("CAP_BOTH=%b CAP_TOUT=%b (want %b %b)", st[11], st[5], want_both, want_tout));
        // (CAP_CNT[10], cap_late now, is left out: the detector is off after the step)
        check({name, "_counts"}, cnt[9:0] == want_cnt && cnt[15:11] == 5'd0 &&
              rd_idx[0] == want_rd0 && rd_idx[1] == want_rd1,
              $sformatf("CAP_CNT=%h (want %h) reads=%0d,%0d (want %0d,%0d)", cnt, want_cnt,
                        rd_idx[0], rd_idx[1], want_rd0, want_rd1));
        check_det(name, 1'b1, 1'b1);
    endtask

    // a bring-up with BIAS_WAIT and DCC_SETTLE written first: the waits follow them
    task automatic timing_case(input string name, input integer bias, input integer settle);
        bit fin;
        logic [15:0] st;
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 131);
        do_reset();
        wr(8'h07, 16'(bias));
        wr(8'h04, 16'(settle));
        bring_up(fin);
        rd(8'h10, st);
        check({name, "_ready"}, fin && ready && st[1] && st[2] && !wr_refused,
              $sformatf("finished=%b status=%h refused=%b", fin, st, wr_refused));
        check_timing(name, bias, settle);
    endtask

    // the step time-out: DCC_STEPS = steps, inputs far from 50 % (I din_i, Q din_q);
    // each channel moves its code exactly `steps` times from 32 and times out at
    // the next pair (steps + 1 pairs): flagged, not converged, bring-up FAILED
    task automatic steps_case(input string name, input real din_i, input real din_q,
                              input integer steps);
        bit fin;
        logic [15:0] st, dec;
        integer want_i, want_q;
        set_duty(din_i, din_q, 0.0, 0.0, 0.5, 141);
        do_reset();
        wr(8'h06, 16'(steps));
        bring_up(fin);
        rd(8'h10, st);
        rd(8'h12, dec);
        want_i = din_i < 50.0 ? 32 + steps : 32 - steps;
        want_q = din_q < 50.0 ? 32 + steps : 32 - steps;
        check({name, "_flagged"}, fin && !ready && st[10] && st[3] && st[4] && !st[1] && !st[2] &&
              dcc_tout_i && dcc_tout_q, $sformatf("finished=%b status=%h", fin, st));
        check({name, "_codes"}, dcc_i == want_i && dcc_q == want_q,
              $sformatf("code_i=%0d code_q=%0d (want %0d %0d)", dcc_i, dcc_q, want_i, want_q));
        check({name, "_pairs"}, dec == 16'(2 * (steps + 1)) && dl_rises == 2 * (steps + 1),
              $sformatf("DCC_DEC=%0d dcc_clk rises=%0d (want %0d)", dec, dl_rises, 2 * (steps + 1)));
        check_det(name, 1'b1, 1'b1);
    endtask

    // a write of 10 to DCC_I (addr 2) or DCC_Q (addr 3) placed against the loop's
    // start after CTRL.CAL: `when` -1 in the cycle before loop_start (the sequencer
    // in Q_DCC_START), 0 in the cycle of loop_start (the channels take their start
    // at its edge), +1 in the cycle after (the loop busy). A write while the loop is
    // idle is applied and is the search's start code (-1 and 0); once it runs, the
    // write is refused and flagged (+1). Either way the calibration converges.
    task automatic race_case(input string name, input logic [7:0] addr, input integer when);
        bit fin, aligned;
        logic [15:0] st;
        integer code_before, code_start, n;
        set_duty(50.0, 50.0, 0.0, 0.0, 0.5, 151);
        do_reset();
        bring_up(fin);
        code_before = (addr == 8'h02) ? dcc_i : dcc_q;
        wr(8'h00, 16'h003B);                       // CAL
        n = 0;
        while (n < 100) begin
            @(negedge wclk);
            n++;
            if (when == -1 && dut.sq == dut.Q_DCC_START && !dut.loop_start && !dut.loop_busy) break;
            if (when == 0 && dut.loop_start) break;
            if (when == 1 && dut.loop_busy) break;
        end
        reg_addr = addr; reg_wdata = 16'd10; reg_we = 1'b1;
        @(posedge wclk);                           // the write's edge (values before it)
        aligned = (when == -1) ? (dut.sq == dut.Q_DCC_START && !dut.loop_start && !dut.loop_busy) :
                  (when == 0)  ? (dut.loop_start && !dut.loop_busy) : dut.loop_busy;
        @(negedge wclk);
        reg_we = 1'b0;
        wait_done(fin);
        rd(8'h10, st);
        code_start = (addr == 8'h02) ? dl_code_i0 : dl_code_q0;
        check({name, "_aligned"}, aligned && n < 100, $sformatf("write placed at cycle %0d from CAL", n));
        if (when <= 0)
            check({name, "_applied"}, code_start == 10 && !wr_refused,
                  $sformatf("start code=%0d (written 10, before %0d) refused=%b", code_start, code_before, wr_refused));
        else
            check({name, "_refused"}, code_start == code_before && wr_refused,
                  $sformatf("start code=%0d (before %0d, written 10) refused=%b", code_start, code_before, wr_refused));
        check({name, "_converged"}, fin && ready && st[1] && st[2] &&
              dcc_i >= n50(50.0) - 1 && dcc_i <= n50(50.0) + 1 && dcc_q >= n50(50.0) - 1 && dcc_q <= n50(50.0) + 1,
              $sformatf("status=%h code_i=%0d code_q=%0d", st, dcc_i, dcc_q));
    endtask

    // ------------------------------------------------------------ ser_d capture
    // every clk312 rising edge: the group ser_d now carries, and whether this edge
    // was the one in the middle of a wclk cycle (wclk low after it)
    logic [31:0] grp [0:4095];
    integer      ngrp = 0;
    bit          grab = 1'b0;      // capture on (the order, PRBS and checker cases)
    always @(posedge clk312) begin
        #0.3;
        if (grab && ngrp < 4096) begin
            grp[ngrp] = ser_d;
            ngrp++;
        end
    end

    // ------------------------------------------------------------ training partner
    // The far-end partner at the training port, four-phase: the fields set, then
    // tr_valid raised between wclk edges (1.3 ns and 2.0 ns after a falling edge, as
    // from another clock), held until tr_ack is seen, dropped (and the fields set to
    // a done request, which must not be read again), then tr_ack must fall. Every
    // wait is bounded by a count of wclk cycles. The edges from tr_valid's rise to
    // tr_ack's rise and from its fall to tr_ack's fall are kept (min and max).
    localparam logic [7:0] A_TRINIT = 8'h09, A_TRMAX = 8'h0A, A_TRCNT = 8'h15;
    integer hs_up_min = 1000, hs_up_max = -1, hs_dn_min = 1000, hs_dn_max = -1;
    integer tap_events = 0;          // wclk cycles in which ffe_pre or ffe_post changed
    logic [15:0] taps_last = '0;
    always @(posedge wclk) begin
        #0.5;
        if (rst_n === 1'b1 && {ffe_post, ffe_pre} !== taps_last) tap_events++;
        taps_last = {ffe_post, ffe_pre};
    end

    task automatic treq(input logic [1:0] cmd, input logic [1:0] p, input logic [1:0] q,
                        input integer hold, output logic [1:0] sp, output logic [1:0] sq,
                        output bit ok);
        integer n;
        @(negedge wclk);
        #1.3;
        tr_cmd = cmd; tr_pre = p; tr_post = q;
        #0.7 tr_valid = 1'b1;
        n = 0;
        while (tr_ack !== 1'b1 && n < 50) begin @(posedge wclk); n++; #0.1; end
        ok = (tr_ack === 1'b1);
        if (n < hs_up_min) hs_up_min = n;
        if (n > hs_up_max) hs_up_max = n;
        sp = tr_stat_pre; sq = tr_stat_post;
        repeat (hold) begin
            @(posedge wclk); #0.1;
            if (tr_ack !== 1'b1 || tr_stat_pre !== sp || tr_stat_post !== sq) ok = 1'b0;
        end
        @(negedge wclk);
        #1.1 tr_valid = 1'b0;
        tr_cmd = 2'd3; tr_pre = 2'd3; tr_post = 2'd3;
        n = 0;
        while (tr_ack !== 1'b0 && n < 50) begin @(posedge wclk); n++; #0.1; end
        if (tr_ack !== 1'b0) ok = 1'b0;
        if (n < hs_dn_min) hs_dn_min = n;
        if (n > hs_dn_max) hs_dn_max = n;
    endtask

    function automatic logic [7:0] therm(input integer c);
        therm = 8'((16'd1 << c) - 16'd1);
    endfunction

    // one request and its known answer: the statuses, the codes after it (FFE and
    // the thermometer pins), the change of TR_CNT[9:0] (1 counted, 0 not) and one
    // tap change at the pins when the codes moved, none otherwise
    task automatic tstep(input string name, input logic [1:0] cmd, input logic [1:0] p,
                         input logic [1:0] q, input logic [1:0] want_sp, input logic [1:0] want_sq,
                         input integer want_pre, input integer want_post, input integer want_cnt);
        logic [15:0] c0, c1, f0, f1;
        logic [1:0]  sp, sq;
        bit          ok;
        integer      ev0, want_ev;
        rd(A_TRCNT, c0);
        rd(8'h01, f0);
        ev0 = tap_events;
        treq(cmd, p, q, 0, sp, sq, ok);
        repeat (2) @(posedge wclk);
        rd(8'h01, f1);
        rd(A_TRCNT, c1);
        want_ev = (f0 != {8'd0, 4'(want_post), 4'(want_pre)}) ? 1 : 0;
        check(name, ok && sp == want_sp && sq == want_sq &&
              f1 == {8'd0, 4'(want_post), 4'(want_pre)} &&
              ffe_pre == therm(want_pre) && ffe_post == therm(want_post) &&
              c1[9:0] == c0[9:0] + 10'(want_cnt) && tap_events - ev0 == want_ev,
              $sformatf("ack=%b status pre/post=%0d/%0d (want %0d/%0d) FFE %h -> %h (want pre %0d post %0d) pins %b/%b TR_CNT %0d -> %0d (want +%0d) tap changes=%0d (want %0d)",
                        ok, sp, sq, want_sp, want_sq, f0, f1, want_pre, want_post, ffe_pre, ffe_post,
                        c0[9:0], c1[9:0], want_cnt, tap_events - ev0, want_ev));
    endtask

    // ------------------------------------------------------------ pattern references
    // PRBS15 and PRBS31 from their recurrences, written here as arrays:
    // b[k] = b[k - a] XOR b[k - n] with the n bits before b[0] all ones
    // (PRBS15: a 14, n 15; PRBS31: a 28, n 31)
    bit ref15 [0:33023];
    bit ref31 [0:8191];
    initial begin
        for (int k = 0; k < 33024; k++)
            ref15[k] = ((k < 14) ? 1'b1 : ref15[k - 14]) ^ ((k < 15) ? 1'b1 : ref15[k - 15]);
        for (int k = 0; k < 8192; k++)
            ref31[k] = ((k < 28) ? 1'b1 : ref31[k - 28]) ^ ((k < 31) ? 1'b1 : ref31[k - 31]);
    end
    function automatic bit ref_bit(input integer pat, input integer k);
        ref_bit = (pat == 1) ? ref15[k] : ref31[k];
    endfunction

    // the generator with GEN_PAT = pat: the first nbits on ser_d against the reference
    task automatic gen_case(input string name, input integer pat, input integer nbits);
        integer first, e, st;
        do_reset();
        word = '0;
        repeat (4) @(posedge wclk);
        ngrp = 0;
        st = ngrp;
        wr(8'h00, 16'h0038 | 16'h0004 | 16'(pat << 10));   // PRBS on, GEN_PAT
        while (ngrp < st + nbits / 32 + 16) @(posedge clk312);
        @(negedge wclk);    // (a reset that follows must not fall on a clock edge)
        first = -1;
        for (int g = st; g < st + 12; g++)
            if (first < 0 && grp[g] != 32'd0) first = g;
        e = 0;
        if (first >= 0)
            for (int b = 0; b < nbits; b++)
                if (grp[first + b / 32][b % 32] !== ref_bit(pat, b)) e++;
        check(name, first >= 0 && e == 0,
              $sformatf("bits differing from the recurrence=%0d of %0d", e, nbits));
    endtask

    // the checker with CHK_PAT = pat_chk on 80 words of the reference stream of
    // pat_stream (from bit 64 j), 6 errors injected (words 40, 50, 51) when the
    // patterns agree: locked by word 38 with no error, 6 counted at the end and still
    // locked; when they differ: never locked, nothing counted
    task automatic chk_case(input string name, input integer pat_stream, input integer pat_chk);
        logic [63:0] w, mask;
        bit          ever_locked;
        integer      lock_at;
        wr(8'h00, 16'h00B8);                                  // CLR
        wr(8'h00, 16'h0138 | 16'(pat_chk << 12));             // CHK on, CHK_PAT
        reg_addr = 8'h11;
        ever_locked = 1'b0;
        lock_at = -1;
        for (int j = 0; j < 80; j++) begin
            for (int i = 0; i < 64; i++) w[i] = ref_bit(pat_stream, 64 * j + i);
            mask = '0;
            if (pat_stream == pat_chk) begin
                if (j == 40) mask = (64'd1 << 5) | (64'd1 << 30) | (64'd1 << 63);
                if (j == 50) mask = 64'd1 << 1;
                if (j == 51) mask = (64'd1 << 0) | (64'd1 << 47);
            end
            @(negedge wclk);
            word = w ^ mask;
            #0.5;
            if (dut.chk_lock) ever_locked = 1'b1;
            if (dut.chk_lock && lock_at < 0) lock_at = j;
            if (pat_stream == pat_chk && j == 38)
                check({name, "_locked_clean"}, dut.chk_lock && reg_rdata == 16'd0,
                      $sformatf("lock=%b errors=%0d locked at word %0d", dut.chk_lock, reg_rdata, lock_at));
            if (pat_stream == pat_chk && j == 79)
                check({name, "_counts_injected"}, reg_rdata == 16'd6 && dut.chk_lock,
                      $sformatf("errors=%0d (6 injected) lock=%b", reg_rdata, dut.chk_lock));
        end
        @(negedge wclk);
        word = '0;
        if (pat_stream != pat_chk)
            check({name, "_no_lock"}, !ever_locked && reg_rdata == 16'd0,
                  $sformatf("locked at some word=%b errors=%0d", ever_locked, reg_rdata));
        word = '0;
    endtask

    // ------------------------------------------------------------ main
    logic [15:0] v;
    bit          fin;
    logic [63:0] words [0:31];
    logic        ref_bits [0:253];
    integer      start, first_ok, errs;
    integer      calib_timeout_flagged = 0;
    integer      wseed;
    integer      ev0, st0, wl0, cl0, up0, dn0, wn;
    string       prbs_file;
    logic [15:0] st_v, c_v, f_v;
    logic [1:0]  sp_v, sq_v, sp2_v, sq2_v;
    bit          ok_v, ok2_v, in_state;
    integer      ev_v;
    integer      pdiv [0:2] = '{7, 31, 151};

    initial begin
        if (!$value$plusargs("prbs=%s", prbs_file)) begin
            $display("ERROR missing plusarg +prbs=FILE (tests/cases/prbs7_254.txt)");
            $finish;
        end
        for (int b = 0; b < 254; b++) ref_bits[b] = 1'bx;
        $readmemb(prbs_file, ref_bits);
        errs = 0;
        for (int b = 0; b < 254; b++) if (ref_bits[b] !== 1'b0 && ref_bits[b] !== 1'b1) errs++;
        check("prbs_reference_read", errs == 0, $sformatf("unreadable reference bits=%0d", errs));

        // ---------------------------------------------------- bring-up from reset
        // The host's part alone: rst_n low for 20 ns, then high; once wclk runs,
        // CTRL = EN | DCC_I | DCC_Q | CAP_AUTO written; READY must follow. The
        // clocks are as qc_tx makes them (they run only while en is 1 and div_rst
        // is low), so en's value in and out of reset decides whether any write can
        // be taken. Every wait here is bounded by periods of the source.
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 11);
        do_reset();
        fin = 1'b0;
        if (reset_clocks) bring_up(fin);
        rd_ok(8'h10, v);
        check("bringup_from_reset", reset_clocks && fin && ready && v[0] && v[1] && v[2],
              $sformatf("wclk after the release=%b en=%b finished=%b ready=%b STATUS=%h",
                        reset_clocks, en, fin, ready, v));

        set_duty(50.0, 50.0, 0.0, 0.0, 0.0, 11);
        do_reset();
        check("det_on_after_reset", cap_det_en === 1'b1 && dcc_det_en === 1'b1 && dut.sq == dut.Q_OFF &&
              det_reset_bad == 0,
              $sformatf("cap_det_en=%b dcc_det_en=%b (in reset and after it) sequencer OFF=%b",
                        cap_det_en, dcc_det_en, dut.sq == dut.Q_OFF));

        // ---------------------------------------------------- registers
        rd(8'h01, v);
        check("reg_reset_ffe", v == 16'h0000 && ffe_pre == 0 && ffe_post == 0, $sformatf("FFE=%h", v));
        rd(8'h02, v);
        check("reg_reset_dcc_i", v == 16'd32 && dcc_i == 6'd32, $sformatf("DCC_I=%0d", v));
        wr(8'h01, 16'h0045);                       // pre 5 + post 4 = 9 > 8
        rd(8'h01, v);
        check("reg_ffe_sum_refused", v == 16'h0000 && wr_refused, $sformatf("FFE=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8);                       // CLR (and the reset values of the rest)
        repeat (2) @(posedge wclk);
        check("reg_clear", !wr_refused, $sformatf("refused=%b", wr_refused));
        wr(8'h01, 16'h0009);                       // pre 9 alone
        rd(8'h01, v);
        check("reg_ffe_pre9_refused", v == 16'h0000 && wr_refused, $sformatf("FFE=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h01, 16'h0100);                       // bits above the fields
        rd(8'h01, v);
        check("reg_ffe_high_bits_refused", v == 16'h0000 && wr_refused, $sformatf("FFE=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h01, 16'h0053);                       // pre 3, post 5: sum 8, accepted
        rd(8'h01, v);
        check("reg_ffe_accepted", v == 16'h0053 && ffe_pre == 8'b0000_0111 && ffe_post == 8'b0001_1111 && !wr_refused,
              $sformatf("FFE=%h pins pre=%b post=%b refused=%b", v, ffe_pre, ffe_post, wr_refused));
        wr(8'h01, 16'h0008);                       // pre 8, post 0: accepted
        rd(8'h01, v);
        check("reg_ffe_pre8_accepted", v == 16'h0008 && ffe_pre == 8'b1111_1111 && !wr_refused,
              $sformatf("FFE=%h refused=%b", v, wr_refused));
        wr(8'h02, 16'd64);                         // duty code out of range
        rd(8'h02, v);
        check("reg_dcc_range_refused", v == 16'd32 && dcc_i == 6'd32 && wr_refused,
              $sformatf("DCC_I=%0d refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h03, 16'd20);
        rd(8'h03, v);
        check("reg_dcc_accepted", v == 16'd20 && dcc_q == 6'd20 && !wr_refused,
              $sformatf("DCC_Q=%0d pin=%0d refused=%b", v, dcc_q, wr_refused));
        wr(8'h10, 16'h0001);                       // read-only STATUS
        check("reg_readonly_refused", wr_refused, $sformatf("refused=%b", wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h04, 16'h0000);                       // settle 0
        rd(8'h04, v);
        check("reg_settle_zero_refused", v == 16'd32 && wr_refused, $sformatf("SETTLE=%0d refused=%b", v, wr_refused));
        // out of reset, before any bring-up: the dividers released, the bias on
        check("reg_div_rst", div_rst == 1'b0 && en === 1'b1, $sformatf("div_rst=%b en=%b", div_rst, en));

        // cap_sel from one flop. With EN off the sequencer's choice stays 0:
        // CAP_AUTO and CAP_MAN changed together with the pin's value kept (1,1 to
        // 0,0 and back) move neither the pin nor the clocks; a write to 0,1 moves the
        // pin to 1, one wclk cycle after the write's edge, and the clocks once by
        // 1.2 ns; back to 1,0 moves it to 0 once the same way
        do_reset();
        wr(8'h00, 16'h0078);                       // EN 0, CAP_AUTO 1, CAP_MAN 1
        repeat (2) @(posedge wclk);
        ev0 = n_sel_events; st0 = n_stretches; wl0 = n_w_long; cl0 = n_c_long;
        wr(8'h00, 16'h0018);                       // CAP_AUTO 0, CAP_MAN 0
        wr(8'h00, 16'h0078);                       // CAP_AUTO 1, CAP_MAN 1
        repeat (4) @(posedge wclk);
        check("cap_sel_no_glitch", cap_sel === 1'b0 && n_sel_events == ev0 && n_sel_glitch == 0 &&
              n_stretches == st0 && n_w_long == wl0 && n_c_long == cl0,
              $sformatf("cap_sel=%b events=%0d glitches=%0d stretches=%0d long wclk periods=%0d",
                        cap_sel, n_sel_events - ev0, n_sel_glitch, n_stretches - st0, n_w_long - wl0));
        up0 = n_sel_up; dn0 = n_sel_down;
        @(negedge wclk);
        reg_addr = 8'h00; reg_wdata = 16'h0058; reg_we = 1'b1;   // CAP_AUTO 0, CAP_MAN 1
        @(posedge wclk); wn = wclk_n;
        @(negedge wclk); reg_we = 1'b0;
        repeat (4) @(posedge wclk);
        check("cap_sel_flop_up", cap_sel === 1'b1 && n_sel_events == ev0 + 1 && sel_change_n == wn + 1 &&
              n_sel_up == up0 + 1 && n_stretches == st0 + 1 && n_w_long == wl0 + 1 && n_c_long == cl0 + 1,
              $sformatf("cap_sel=%b events=%0d change %0d cycles after the write's edge stretches=%0d long wclk/clk312 periods=%0d/%0d",
                        cap_sel, n_sel_events - ev0, sel_change_n - wn, n_stretches - st0,
                        n_w_long - wl0, n_c_long - cl0));
        @(negedge wclk);
        reg_addr = 8'h00; reg_wdata = 16'h0038; reg_we = 1'b1;   // CAP_AUTO 1, CAP_MAN 0
        @(posedge wclk); wn = wclk_n;
        @(negedge wclk); reg_we = 1'b0;
        repeat (4) @(posedge wclk);
        check("cap_sel_flop_down", cap_sel === 1'b0 && n_sel_events == ev0 + 2 && sel_change_n == wn + 1 &&
              n_sel_down == dn0 + 1 && n_stretches == st0 + 2 && n_w_long == wl0 + 2 && n_c_long == cl0 + 2,
              $sformatf("cap_sel=%b events=%0d change %0d cycles after the write's edge stretches=%0d long wclk/clk312 periods=%0d/%0d",
                        cap_sel, n_sel_events - ev0, sel_change_n - wn, n_stretches - st0,
                        n_w_long - wl0, n_c_long - cl0));

        // a duty-code write while the loop runs is refused
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 21);
        do_reset();
        wr(8'h00, 16'h0039);
        cyc = 0;
        while (!dut.loop_busy && cyc < 100000) begin @(posedge wclk); cyc++; end
        wr(8'h02, 16'd10);
        check("reg_dcc_busy_refused", dut.loop_busy && wr_refused && dcc_i != 6'd10,
              $sformatf("busy=%b refused=%b code_i=%0d", dut.loop_busy, wr_refused, dcc_i));
        // Turning the macro off (CTRL.EN 0 during the calibration) powers it down: en
        // falls once, at the edge after the write's, the loop stops at that edge with
        // its comparator clock low, and the clocks stop with the bias (the bench's
        // clock follows en, as qc_tx's does); nothing moves for 200 periods of the
        // source. rst_n then brings it back: en high in reset, wclk running after the
        // release, both detector enables high, the duty code writable, a bring-up READY.
        wr_at(8'h00, 16'h0038, wn);
        wl0 = wclk_n;
        errs = 0;
        repeat (200) begin #0.8; if (dcc_clk !== 1'b0) errs++; end
        check("abort_powers_down", !dut.loop_busy && en === 1'b0 && n_en_fall == 1 &&
              en_fall_n == wn + 1 && errs == 0 && !ready && wclk_n == wl0,
              $sformatf("busy=%b en=%b en falls=%0d at the write's edge %+0d (want +1) dcc_clk high samples=%0d wclk falling edges in 200 source periods=%0d",
                        dut.loop_busy, en, n_en_fall, en_fall_n - wn, errs, wclk_n - wl0));
        do_reset();
        check("abort_reset_clocks", reset_clocks && en === 1'b1 && cap_det_en === 1'b1 &&
              dcc_det_en === 1'b1 && dut.sq == dut.Q_OFF,
              $sformatf("wclk after the release=%b en=%b cap_det_en=%b dcc_det_en=%b OFF=%b",
                        reset_clocks, en, cap_det_en, dcc_det_en, dut.sq == dut.Q_OFF));
        wr(8'h02, 16'd12);
        check("abort_code_writable", dcc_i == 6'd12, $sformatf("code_i=%0d", dcc_i));
        bring_up(fin);
        check("abort_reset_brings_up", fin && ready, $sformatf("finished=%b ready=%b", fin, ready));

        // ---------------------------------------------------- duty calibration
        dcc_case("dcc_45_55",        45.0, 55.0,   0.0,   0.0, 0.5, 101);
        dcc_case("dcc_55_45",        55.0, 45.0,   0.0,   0.0, 0.5, 102);
        dcc_case("dcc_offset_pos",   45.0, 55.0,  20.0,  20.0, 1.0, 103);
        dcc_case("dcc_offset_neg",   55.0, 45.0, -20.0, -20.0, 1.0, 104);
        dcc_case("dcc_offset_mixed", 45.0, 55.0,  20.0, -20.0, 1.0, 105);
        dcc_case("dcc_offset_mixed2",55.0, 45.0, -20.0,  20.0, 1.0, 106);
        dcc_case("dcc_50_noisy",     50.0, 50.0,   5.0,  -5.0, 3.0, 107);

        // I alone (CTRL.DCC_Q = 0): Q keeps its written code; then CTRL.CAL reruns
        // the calibration with both channels after the Q input moved
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 108);
        do_reset();
        wr(8'h03, 16'd40);
        wr(8'h00, 16'h0029);                       // EN, DCC_I, CAP_AUTO
        wait_done(fin);
        rd(8'h10, v);
        check("dcc_i_only", fin && ready && v[1] && !v[2] && dcc_q == 6'd40 &&
              dcc_i >= n50(45.0) - 1 && dcc_i <= n50(45.0) + 1,
              $sformatf("status=%h code_i=%0d code_q=%0d", v, dcc_i, dcc_q));
        check_det("dcc_i_only", 1'b1, 1'b1);
        repeat (3) @(posedge wclk);
        det_clear();
        wr(8'h00, 16'h003B);                       // EN, CAL, DCC_I, DCC_Q, CAP_AUTO
        repeat (4) @(posedge wclk);
        check("dcc_cal_restarts", dut.loop_busy && !ready, $sformatf("busy=%b ready=%b", dut.loop_busy, ready));
        wait_done(fin);
        rd(8'h10, v);
        check("dcc_cal_rerun", fin && ready && v[1] && v[2] &&
              dcc_q >= n50(55.0) - 1 && dcc_q <= n50(55.0) + 1,
              $sformatf("status=%h code_i=%0d code_q=%0d", v, dcc_i, dcc_q));
        // the rerun raised dcc_det_en at the edge that raised loop_start, its first
        // comparator clock came DCC_SETTLE + 4 = 36 cycles later (decision sampled at
        // 37), it fell at the edge after the loop ended; cap_det_en stayed low
        check("dcc_cal_rerun_det", n_dcc_rise == 1 && dcc_rise_n == loop_start_n &&
              dclk_first_n - dcc_rise_n == 36 && dcc_smp_first_n - dcc_rise_n == 37 &&
              n_dcc_fall == 1 && dcc_fall_n == loop_end_n + 1 && dcc_fall_n > dcc_smp_last_n &&
              dcc_smp_x == 0 && dcc_det_en === 1'b0 &&
              cap_det_en === 1'b0 && n_cap_rise == 0 && n_cap_fall == 0,
              $sformatf("dcc_det_en rises=%0d at loop_start %+0d, first dcc_clk %0d cycles after (want 36), first decision %0d (want 37), falls=%0d at loop end +%0d (want 1), unknown decisions=%0d, cap_det_en=%b rises/falls=%0d/%0d",
                        n_dcc_rise, dcc_rise_n - loop_start_n, dclk_first_n - dcc_rise_n,
                        dcc_smp_first_n - dcc_rise_n, n_dcc_fall, dcc_fall_n - loop_end_n,
                        dcc_smp_x, cap_det_en, n_cap_rise, n_cap_fall));

        // the waits follow BIAS_WAIT and DCC_SETTLE below and above their reset values
        timing_case("timing_short", 37, 7);
        timing_case("timing_long", 1, 200);

        // DCC_I / DCC_Q written against the loop's start: the cycle before, the
        // same cycle, the cycle after
        race_case("race_i_before", 8'h02, -1);
        race_case("race_i_same",   8'h02,  0);
        race_case("race_i_after",  8'h02,  1);
        race_case("race_q_same",   8'h03,  0);
        race_case("race_q_after",  8'h03,  1);

        // ---------------------------------------------------- beyond the range
        set_duty(35.0, 50.0, 0.0, 0.0, 0.5, 201);
        do_reset();
        bring_up(fin);
        rd(8'h10, v);
        check("range_low_finished", fin, $sformatf("cycles=%0d", cyc));
        check("range_low_flagged", dcc_tout_i && v[3] && v[10] && !v[0] && !ready,
              $sformatf("status=%h tout_i=%b", v, dcc_tout_i));
        check("range_low_not_converged", !v[1], $sformatf("status=%h", v));
        check("range_low_end_stop", dcc_i == 6'd63, $sformatf("code_i=%0d", dcc_i));
        check("range_low_other_converged", v[2] && !v[4], $sformatf("status=%h code_q=%0d", v, dcc_q));
        // 31 pairs stepping from 32 to 63, then DCC_ENDSTOP (8) pairs at 63
        rd(8'h12, v);
        check("range_low_end_stop_pairs", dl_pairs_i63 == 8 && v == 16'd78 && dl_rises == 78,
              $sformatf("pairs at code 63=%0d (DCC_ENDSTOP 8) DCC_DEC=%0d rises=%0d (want 78)",
                        dl_pairs_i63, v, dl_rises));
        rd(8'h10, v);
        calib_timeout_flagged = (fin && dcc_tout_i && v[3] && !v[1] && !ready) ? 1 : 0;
        check_det("range_low", 1'b1, 1'b1);

        set_duty(50.0, 65.0, 0.0, 0.0, 0.5, 202);
        do_reset();
        wr(8'h05, 16'd3);                          // DCC_ENDSTOP 3
        bring_up(fin);
        rd(8'h10, v);
        check("range_high_flagged", fin && dcc_tout_q && v[4] && !v[2] && !ready,
              $sformatf("status=%h tout_q=%b", v, dcc_tout_q));
        check("range_high_end_stop", dcc_q == 6'd0, $sformatf("code_q=%0d", dcc_q));
        check("range_high_other_converged", v[1] && !v[3], $sformatf("status=%h", v));
        $display("FIGURE calib_timeout_flagged %0d", calib_timeout_flagged && dcc_tout_q && !v[2]);
        figure_done = 1'b1;
        // 32 pairs stepping from 32 to 0, then DCC_ENDSTOP (3) pairs at 0
        rd(8'h12, v);
        check("range_high_end_stop_pairs", dl_pairs_q0 == 3 && v == 16'd70 && dl_rises == 70,
              $sformatf("pairs at code 0=%0d (DCC_ENDSTOP 3) DCC_DEC=%0d rises=%0d (want 70)",
                        dl_pairs_q0, v, dl_rises));
        check_det("range_high", 1'b1, 1'b1);

        // the step time-out (DCC_STEPS), both directions and two counts
        steps_case("steps_5",  45.0, 55.0, 5);
        steps_case("steps_9",  55.0, 45.0, 9);

        // ---------------------------------------------------- capture phase
        // registers: CAP_CFG resets to 8 reads, 64 cycles; a field of 0 is refused
        set_duty(50.0, 50.0, 0.0, 0.0, 0.5, 301);
        do_reset();
        rd(8'h08, v);
        check("reg_cap_cfg_reset", v == 16'h8040, $sformatf("CAP_CFG=%h", v));
        wr(8'h08, 16'h0040);                       // 0 reads
        rd(8'h08, v);
        check("reg_cap_reads_zero_refused", v == 16'h8040 && wr_refused,
              $sformatf("CAP_CFG=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h08, 16'h5000);                       // 0 cycles
        rd(8'h08, v);
        check("reg_cap_settle_zero_refused", v == 16'h8040 && wr_refused,
              $sformatf("CAP_CFG=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h14, 16'h0000);                       // read-only CAP_CNT
        check("reg_cap_cnt_readonly", wr_refused, $sformatf("refused=%b", wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);

        // ctrl: 16'h0039 tries phase 0 first, 16'h0079 (CAP_MAN) phase 1 first.
        // want_cnt: CAP_CNT = {read_c1, read_c0, late_c1[3:0], late_c0[3:0]}
        cap_case("cap_p0_fewer",       16'h0039, 16'h0042, 16'h00DB, 1'b0, 1'b1, 1'b0, 10'h362, 8, 8);
        cap_case("cap_p1_fewer",       16'h0039, 16'h00DB, 16'h0042, 1'b1, 1'b1, 1'b0, 10'h326, 8, 8);
        cap_case("cap_p0_fewer_man1",  16'h0079, 16'h0042, 16'h00DB, 1'b0, 1'b1, 1'b0, 10'h362, 8, 8);
        cap_case("cap_p1_fewer_man1",  16'h0079, 16'h00DB, 16'h0042, 1'b1, 1'b1, 1'b0, 10'h326, 8, 8);
        cap_case("cap_tie_keeps_first",16'h0039, 16'h0015, 16'h0070, 1'b0, 1'b1, 1'b0, 10'h333, 8, 8);
        cap_case("cap_tie_keeps_first_man1",
                                       16'h0079, 16'h0015, 16'h0070, 1'b1, 1'b1, 1'b0, 10'h333, 8, 8);
        // never late: phase 1 (all late) is never read
        cap_case("cap_never_late",     16'h0039, 16'h0000, 16'hFFFF, 1'b0, 1'b0, 1'b0, 10'h100, 8, 0);
        // the step ends at its last read: cap_det_en falls at the next edge
        check("cap_never_late_det_fall", cap_fall_n - cap_rd_last_n == 1,
              $sformatf("cap_det_en fell %0d cycles after the last read (want 1)", cap_fall_n - cap_rd_last_n));
        cap_case("cap_never_late_man1",16'h0079, 16'hFFFF, 16'h0000, 1'b1, 1'b0, 1'b0, 10'h200, 0, 8);
        // a late read on phase 0 only: phase 1 kept, no flag
        cap_case("cap_one_clean",      16'h0039, 16'h0080, 16'h0000, 1'b1, 1'b0, 1'b0, 10'h301, 8, 8);
        check("cap_one_clean_det_fall", cap_fall_n - cap_rd_last_n == 1,
              $sformatf("cap_det_en fell %0d cycles after the last read (want 1)", cap_fall_n - cap_rd_last_n));
        // every read late: flagged (CAP_TOUT, CAP_BOTH), the first phase kept, READY
        cap_case("cap_all_late",       16'h0039, 16'hFFFF, 16'hFFFF, 1'b0, 1'b1, 1'b1, 10'h388, 8, 8);
        cap_case("cap_all_late_man1",  16'h0079, 16'hFFFF, 16'hFFFF, 1'b1, 1'b1, 1'b1, 10'h388, 8, 8);
        check("cap_all_late_pin", cap_tout, $sformatf("cap_tout=%b", cap_tout));
        // the reset values' step, going back to the first phase: 2 N (S + 1) + S + 9;
        // its waits: S + 3 after each change of the choice (the first phase, the
        // other, back), S between reads; every read S + 3 or more cycles after the
        // cap_sel pin changed. A counting stream on word runs through the two
        // stretched clock periods (0 to 1, 1 to 0) and must reach ser_d in order.
        late_pat[0] = 16'h0042; late_pat[1] = 16'h00DB;
        do_reset();
        up0 = n_sel_up; dn0 = n_sel_down; st0 = n_stretches; wl0 = n_w_long;
        stream_k = 1000; stream_seen = 1'b0; stream_groups = 0; stream_errs = 0;
        stream_on = 1'b1;
        bring_up(fin);
        stream_on = 1'b0;
        word = '0;
        check("cap_step_cycles", fin && cap_cycles == 2 * 8 * 65 + 64 + 9,
              $sformatf("cycles=%0d (bound %0d)", cap_cycles, 2 * 8 * 65 + 64 + 9));
        errs = 0;
        for (int j = 0; j < 17; j++)
            if (cap_wait[j] != ((j == 0 || j == 8 || j == 16) ? 67 : 64)) errs++;
        check("cap_step_waits", n_cap_wait == 17 && errs == 0 && sel_to_read_min == 67,
              $sformatf("waits=%0d (want 17) of the wrong length=%0d first=%0d fewest cycles from a cap_sel change to a read=%0d (want 67)",
                        n_cap_wait, errs, cap_wait[0], sel_to_read_min));
        // the step ends with the wait after going back to phase 0: cap_det_en falls
        // S + 4 = 68 cycles after the last read (S + 3 of wait, then the edge after)
        check_det("cap_step", 1'b1, 1'b1);
        check("cap_step_det_fall", cap_fall_n - cap_rd_last_n == 68,
              $sformatf("cap_det_en fell %0d cycles after the last read (want 68)", cap_fall_n - cap_rd_last_n));
        check("cap_step_stretch_stream", n_sel_up == up0 + 1 && n_sel_down == dn0 + 1 &&
              n_stretches == st0 + 2 && n_w_long == wl0 + 2 && stream_errs == 0 &&
              stream_groups > 2 * cap_cycles,
              $sformatf("cap_sel up/down=%0d/%0d stretches=%0d long wclk periods=%0d groups=%0d out of order=%0d",
                        n_sel_up - up0, n_sel_down - dn0, n_stretches - st0, n_w_long - wl0,
                        stream_groups, stream_errs));
        // 3 reads per phase, 16 cycles: only the first three bits of each pattern
        // count (with eight reads phase 0 would be kept: 2 late against 5)
        late_pat[0] = 16'h0006; late_pat[1] = 16'hFFF1;
        do_reset();
        wr(8'h08, 16'h3010);
        bring_up(fin);
        rd(8'h14, v);
        check("cap_reads_from_cfg", fin && ready && cap_sel == 1'b1 && v[9:0] == 10'h312 && v[15:11] == 5'd0 &&
              rd_idx[0] == 3 && rd_idx[1] == 3 && cap_cycles == 2 * 3 * 17 + 6,
              $sformatf("cap_sel=%b CAP_CNT=%h reads=%0d,%0d cycles=%0d", cap_sel, v,
                        rd_idx[0], rd_idx[1], cap_cycles));
        errs = 0;
        for (int j = 0; j < 6; j++)
            if (cap_wait[j] != ((j == 0 || j == 3) ? 19 : 16)) errs++;
        check("cap_reads_from_cfg_waits", n_cap_wait == 6 && errs == 0 && sel_to_read_min == 19,
              $sformatf("waits=%0d (want 6) of the wrong length=%0d fewest cycles from a cap_sel change to a read=%0d (want 19)",
                        n_cap_wait, errs, sel_to_read_min));
        // CAP_AUTO off: cap_sel follows CAP_MAN, nothing is read
        late_pat[0] = 16'hFFFF; late_pat[1] = 16'hFFFF;
        do_reset();
        bring_up_ctrl(16'h0059, fin);
        rd(8'h10, v);
        check("cap_manual", fin && ready && cap_sel == 1'b1 && v[8] && !v[5] && !v[11] &&
              rd_idx[0] == 0 && rd_idx[1] == 0,
              $sformatf("cap_sel=%b status=%h reads=%0d,%0d", cap_sel, v, rd_idx[0], rd_idx[1]));
        // no capture step: cap_det_en falls at the edge after the bias wait
        check_det("cap_manual", 1'b1, 1'b1);
        late_pat[0] = 16'h0000; late_pat[1] = 16'h0000;

        // ---------------------------------------------------- detector enables
        // The first use at the smallest waits (BIAS_WAIT 1, CAP_CFG one read after 1
        // cycle, DCC_SETTLE 1). Both enables are high in reset and out of it, and so is
        // en, so at a bring-up the detectors have been on since the reset: neither
        // enable rises; the first read's edge comes BIAS_WAIT + S + 4 = 6 cycles
        // (38.4 ns) after the edge that leaves OFF, the first decision sample 13; each
        // enable then falls after its step. Then CTRL.EN 0 and 1 taken at two
        // successive edges: en falls once, at the edge after the EN 0 write's, and
        // stays low with the clocks stopped (the EN 1 write, taken at that edge,
        // changes nothing): the macro stays down until rst_n.
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 501);
        do_reset();
        wr(8'h07, 16'd1);
        wr(8'h08, 16'h1001);
        wr(8'h04, 16'd1);
        bring_up(fin);
        rd(8'h10, v);
        check("det_min_waits_ready", fin && ready && v[1] && v[2] && !wr_refused,
              $sformatf("finished=%b status=%h refused=%b", fin, v, wr_refused));
        check_det("det_min_waits", 1'b1, 1'b1);
        check("det_on_from_reset", n_cap_rise == 0 && n_dcc_rise == 0 && off_exit_n > 0,
              $sformatf("rises cap/dcc=%0d/%0d since the reset (want 0: high from it) OFF left=%b",
                        n_cap_rise, n_dcc_rise, off_exit_n > 0));
        check("det_cap_first_read", cap_rd_first_n - off_exit_n == 6 && cap_rd_x == 0,
              $sformatf("first read %0d cycles after the edge that left OFF (want 6) unknown reads=%0d",
                        cap_rd_first_n - off_exit_n, cap_rd_x));
        // the first decision: 1 bias cycle, the step (one read: S + 4 = 5 cycles, the
        // edge into Q_DCC_START), loop_start, then DCC_SETTLE + 3 to dcc_clk's rise
        // and one more to the sample
        check("det_dcc_first_decision", dcc_smp_first_n - off_exit_n == 13 && dcc_smp_x == 0,
              $sformatf("first decision sampled %0d cycles after the edge that left OFF (want 13) unknown decisions=%0d",
                        dcc_smp_first_n - off_exit_n, dcc_smp_x));
        @(negedge wclk);
        reg_addr = 8'h00; reg_wdata = 16'h0038; reg_we = 1'b1;   // EN 0
        @(posedge wclk); wn = wclk_n;
        @(negedge wclk);
        reg_wdata = 16'h0039;                                   // EN 1 at the next edge
        wclk_rises(1, 20, ok_v);
        #0.5 reg_we = 1'b0;
        wl0 = wclk_n;
        repeat (200) #0.8;
        rd_ok(8'h00, c_v);
        check("pdn_en_stays_low", ok_v && en === 1'b0 && n_en_fall == 1 && en_fall_n == wn + 1 &&
              c_v[0] && !ready && wclk_n == wl0,
              $sformatf("en=%b falls=%0d at the EN 0 write's edge %+0d (want +1) CTRL.EN=%b ready=%b wclk falling edges in 200 source periods=%0d",
                        en, n_en_fall, en_fall_n - wn, c_v[0], ready, wclk_n - wl0));

        // The hold bits. DET resets to 0; CAP_HOLD and DCC_HOLD set before a
        // bring-up keep both enables high through it; CAP_CNT.CAP_LATE then reads
        // cap_late (1, then 0); released, each enable falls at the edge after the
        // write's; set again, each rises at the edge after the write's; a write with
        // any of bits [15:2] set is refused (WR_REFUSED) and changes neither bit.
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 502);
        do_reset();
        rd(8'h0B, v);
        check("det_reg_reset", v == 16'd0 && cap_det_en === 1'b1 && dcc_det_en === 1'b1,
              $sformatf("DET=%h cap_det_en=%b dcc_det_en=%b", v, cap_det_en, dcc_det_en));
        wr(8'h0B, 16'h0003);
        rd(8'h0B, v);
        check("det_reg_write", v == 16'h0003 && !wr_refused, $sformatf("DET=%h refused=%b", v, wr_refused));
        bring_up(fin);
        rd(8'h10, v);
        check("det_hold_ready", fin && ready && v[1] && v[2], $sformatf("finished=%b status=%h", fin, v));
        check_det("det_hold_both", 1'b0, 1'b0);
        late_pat[cap_sel] = 16'hFFFF;
        repeat (4) @(posedge wclk);
        rd(8'h14, v);
        c_v = v;
        late_pat[cap_sel] = 16'h0000;
        repeat (4) @(posedge wclk);
        rd(8'h14, v);
        check("det_hold_cap_late_read", c_v[10] === 1'b1 && v[10] === 1'b0 && v[15:11] == 5'd0,
              $sformatf("CAP_CNT.CAP_LATE=%b with cap_late 1, %b with 0", c_v[10], v[10]));
        wr_at(8'h0B, 16'h0001, wn);                // DCC_HOLD released
        repeat (3) @(posedge wclk);
        check("det_dcc_release", dcc_det_en === 1'b0 && n_dcc_fall == 1 && dcc_fall_n == wn + 1 &&
              cap_det_en === 1'b1 && n_cap_fall == 0,
              $sformatf("dcc_det_en=%b falls=%0d at the write %+0d (want +1) cap_det_en=%b falls=%0d",
                        dcc_det_en, n_dcc_fall, dcc_fall_n - wn, cap_det_en, n_cap_fall));
        wr_at(8'h0B, 16'h0000, wn);                // CAP_HOLD released
        repeat (3) @(posedge wclk);
        check("det_cap_release", cap_det_en === 1'b0 && n_cap_fall == 1 && cap_fall_n == wn + 1 &&
              dcc_det_en === 1'b0 && n_dcc_fall == 1,
              $sformatf("cap_det_en=%b falls=%0d at the write %+0d (want +1) dcc_det_en=%b",
                        cap_det_en, n_cap_fall, cap_fall_n - wn, dcc_det_en));
        // (the bench's detector is off now: CAP_LATE reads its unknown output)
        rd(8'h14, v);
        check("det_cap_off_late_unknown", $isunknown(v[10]), $sformatf("CAP_CNT.CAP_LATE=%b", v[10]));
        wr_at(8'h0B, 16'h0002, wn);                // DCC_HOLD set after bring-up
        repeat (3) @(posedge wclk);
        check("det_dcc_hold_rise", dcc_det_en === 1'b1 && n_dcc_rise == 1 && dcc_rise_n == wn + 1 &&
              cap_det_en === 1'b0 && n_cap_rise == 0,
              $sformatf("dcc_det_en=%b rises=%0d at the write %+0d (want +1) cap_det_en=%b rises=%0d",
                        dcc_det_en, n_dcc_rise, dcc_rise_n - wn, cap_det_en, n_cap_rise));
        wr_at(8'h0B, 16'h0003, wn);                // CAP_HOLD set after bring-up
        repeat (3) @(posedge wclk);
        check("det_cap_hold_rise", cap_det_en === 1'b1 && n_cap_rise == 1 && cap_rise_n == wn + 1 &&
              dcc_det_en === 1'b1 && n_dcc_fall == 1,
              $sformatf("cap_det_en=%b rises=%0d at the write %+0d (want +1) dcc_det_en=%b dcc falls=%0d",
                        cap_det_en, n_cap_rise, cap_rise_n - wn, dcc_det_en, n_dcc_fall));
        // out of range: each of these, if taken, would clear both bits
        wr(8'h0B, 16'h0004);
        rd(8'h0B, v);
        repeat (2) @(posedge wclk);
        check("det_reg_bit2_refused", v == 16'h0003 && wr_refused && cap_det_en === 1'b1 &&
              dcc_det_en === 1'b1 && n_cap_fall == 1 && n_dcc_fall == 1,
              $sformatf("DET=%h refused=%b cap_det_en=%b dcc_det_en=%b", v, wr_refused, cap_det_en, dcc_det_en));
        wr(8'h00, 16'h00B9); repeat (2) @(posedge wclk);   // CLR (EN kept)
        check("det_reg_clear", !wr_refused && ready, $sformatf("refused=%b ready=%b", wr_refused, ready));
        wr(8'h0B, 16'h8000);
        rd(8'h0B, v);
        repeat (2) @(posedge wclk);
        check("det_reg_bit15_refused", v == 16'h0003 && wr_refused && cap_det_en === 1'b1 &&
              dcc_det_en === 1'b1 && n_cap_fall == 1 && n_dcc_fall == 1,
              $sformatf("DET=%h refused=%b cap_det_en=%b dcc_det_en=%b", v, wr_refused, cap_det_en, dcc_det_en));
        wr(8'h00, 16'h00B9); repeat (2) @(posedge wclk);
        wr_at(8'h0B, 16'h0000, wn);                // both released at one edge
        repeat (3) @(posedge wclk);
        check("det_both_release", cap_det_en === 1'b0 && dcc_det_en === 1'b0 && n_cap_fall == 2 &&
              n_dcc_fall == 2 && cap_fall_n == wn + 1 && dcc_fall_n == wn + 1 && !wr_refused,
              $sformatf("cap_det_en=%b dcc_det_en=%b falls=%0d/%0d at the write %+0d/%+0d (want +1)",
                        cap_det_en, dcc_det_en, n_cap_fall, n_dcc_fall, cap_fall_n - wn, dcc_fall_n - wn));

        // ---------------------------------------------------- 64:32 order
        do_reset();
        ngrp = 0;
        grab = 1'b1;
        wseed = 12345;
        for (int j = 0; j < 32; j++) words[j] = {$random(wseed), $random(wseed)};
        @(posedge wclk); #1.0;
        start = ngrp;
        for (int j = 0; j < 32; j++) begin
            word = words[j];
            @(posedge wclk); #1.0;
        end
        word = '0;
        repeat (6) @(posedge wclk);
        // find words[0]'s low half, then demand every half in order
        first_ok = -1;
        for (int g = start; g < start + 8; g++)
            if (first_ok < 0 && grp[g] == words[0][31:0]) first_ok = g;
        check("order_found", first_ok >= 0, $sformatf("first group index=%0d", first_ok - start));
        errs = 0;
        if (first_ok >= 0)
            for (int j = 0; j < 32; j++) begin
                if (grp[first_ok + 2 * j] !== words[j][31:0]) errs++;
                if (grp[first_ok + 2 * j + 1] !== words[j][63:32]) errs++;
            end
        check("order_halves", first_ok >= 0 && errs == 0, $sformatf("mismatched halves=%0d of 64", errs));
        // bit order inside a group: a single 1 at word[0] and at word[33]
        #1.0;
        start = ngrp;
        word = 64'd1 | (64'd1 << 33);
        @(posedge wclk); #1.0;
        word = '0;
        repeat (4) @(posedge wclk);
        first_ok = -1;
        for (int g = start; g < start + 6; g++)
            if (first_ok < 0 && grp[g] != 32'd0) first_ok = g;
        check("order_bit0_first", first_ok >= 0 && grp[first_ok] == 32'h1 && grp[first_ok + 1] == 32'h2,
              $sformatf("groups %h %h", grp[first_ok], grp[first_ok + 1]));

        // ---------------------------------------------------- PRBS7 generator
        do_reset();
        word = '0;
        repeat (4) @(posedge wclk);
        start = ngrp;
        wr(8'h00, 16'h0038 | 16'h0004);            // PRBS on (EN off)
        repeat (12) @(posedge wclk);
        first_ok = -1;
        for (int g = start; g < start + 12; g++)
            if (first_ok < 0 && grp[g] != 32'd0) first_ok = g;
        errs = 0;
        if (first_ok >= 0)
            for (int b = 0; b < 254; b++)
                if (grp[first_ok + b / 32][b % 32] !== ref_bits[b]) errs++;
        check("prbs_254_bits", first_ok >= 0 && errs == 0,
              $sformatf("bits differing from prbs7()=%0d of 254", errs));

        // ---------------------------------------------------- PRBS7 checker
        // loop the generator's stream back into word, checker on, inject 6 errors
        begin : loopback
            integer base, j;
            logic [63:0] w, mask;
            base = first_ok;
            wr(8'h00, 16'h0038 | 16'h0004 | 16'h0100);   // PRBS on, CHK on
            reg_addr = 8'h11;                            // CHK_ERR on reg_rdata
            for (j = 0; j < 80; j++) begin
                while (ngrp < base + 2 * j + 2) @(posedge clk312);
                w = {grp[base + 2 * j + 1], grp[base + 2 * j]};
                mask = '0;
                if (j == 40) mask = (64'd1 << 3) | (64'd1 << 17) | (64'd1 << 60);
                if (j == 50) mask = 64'd1 << 0;
                if (j == 51) mask = (64'd1 << 31) | (64'd1 << 32);
                @(negedge wclk);
                word = w ^ mask;
                #0.5;
                if (j == 38)
                    check("chk_locked_clean", dut.chk_lock && reg_rdata == 16'd0,
                          $sformatf("lock=%b errors=%0d", dut.chk_lock, reg_rdata));
                if (j == 79)
                    check("chk_counts_injected", reg_rdata == 16'd6 && dut.chk_lock,
                          $sformatf("errors=%0d (6 injected) lock=%b", reg_rdata, dut.chk_lock));
            end
            wr(8'h00, 16'h0038 | 16'h0004 | 16'h0080);   // CHK off, CLR
            repeat (3) @(posedge wclk);
            rd(8'h11, v);
            check("chk_clear", v == 16'd0, $sformatf("errors=%0d", v));
        end
        word = '0;

        // ---------------------------------------------------- PRBS15 and PRBS31
        // CTRL's pattern fields: reset PRBS7 (0), read back, the value 3 refused
        do_reset();
        rd(8'h00, v);
        check("pat_reset_prbs7", v[13:10] == 4'd0, $sformatf("CTRL=%h", v));
        wr(8'h00, 16'h1838);                       // GEN_PAT 2, CHK_PAT 1
        rd(8'h00, v);
        check("pat_fields_read", v == 16'h1838 && !wr_refused, $sformatf("CTRL=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h0C38);                       // GEN_PAT 3
        rd(8'h00, v);
        check("pat_gen_3_refused", v == 16'h1838 && wr_refused, $sformatf("CTRL=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(8'h00, 16'h3038);                       // CHK_PAT 3
        rd(8'h00, v);
        check("pat_chk_3_refused", v == 16'h0038 && wr_refused, $sformatf("CTRL=%h refused=%b", v, wr_refused));
        // the generator against the recurrences: PRBS15 over one period and 257
        // bits more, PRBS31 over 8,192 bits
        gen_case("prbs15_gen", 1, 33024);
        gen_case("prbs31_gen", 2, 8192);
        // a pattern change while the generator runs, placed where the new pattern
        // reads seven zero bits (PRBS31 to PRBS7 with next_state[6:0] zero): one
        // all-zero word, then PRBS7 from its seed (the first 254 bits of prbs7())
        do_reset();
        wr(8'h00, 16'h0038 | 16'h0004 | 16'h0800);   // PRBS on, GEN_PAT 2
        wn = 0;
        @(negedge wclk);
        while (dut.u_gen.next_state[6:0] != 7'd0 && wn < 20000) begin @(negedge wclk); wn++; end
        reg_addr = 8'h00; reg_wdata = 16'h0038 | 16'h0004; reg_we = 1'b1;   // GEN_PAT 0
        @(negedge wclk);
        reg_we = 1'b0;
        // now the state is the zero one: this word, then the next four
        for (int j = 0; j < 5; j++) begin
            words[j] = dut.prbs_word;
            @(negedge wclk);
        end
        errs = 0;
        for (int b = 0; b < 254; b++)
            if (words[1 + b / 64][b % 64] !== ref_bits[b]) errs++;
        check("prbs_switch_zero_recovers", wn < 20000 && words[0] == 64'd0 && errs == 0,
              $sformatf("cycles to a zero state=%0d word after the change=%h bits after it differing from prbs7()=%0d of 254",
                        wn, words[0], errs));
        wr(8'h00, 16'h0038);

        // the bench's PRBS15 reference is of maximal length: period 32,767 and none
        // of its divisors (32,767 = 7 x 31 x 151)
        errs = 0;
        for (int k = 0; k < 33024 - 32767; k++) if (ref15[k] != ref15[k + 32767]) errs++;
        first_ok = 0;
        foreach (pdiv[i]) begin
            wn = 0;
            for (int k = 0; k < 400; k++) if (ref15[k] != ref15[k + 32767 / pdiv[i]]) wn++;
            if (wn == 0) first_ok++;
        end
        check("prbs15_ref_period", errs == 0 && first_ok == 0,
              $sformatf("bits unequal one period apart=%0d shorter periods found=%0d", errs, first_ok));
        // the checker on each pattern, and on the wrong one
        do_reset();
        chk_case("chk15", 1, 1);
        chk_case("chk31", 2, 2);
        chk_case("chk31_on_prbs15", 1, 2);
        chk_case("chk15_on_prbs31", 2, 1);

        // ---------------------------------------------------- tap training
        // registers: TR_INIT pre 0 post 4, TR_MAX 255, TR_CNT 0; ranges refused
        do_reset();
        rd(A_TRINIT, v);
        check("tr_reg_init_reset", v == 16'h0040, $sformatf("TR_INIT=%h", v));
        rd(A_TRMAX, v);
        check("tr_reg_max_reset", v == 16'd255, $sformatf("TR_MAX=%0d", v));
        rd(A_TRCNT, v);
        rd(8'h10, st_v);
        check("tr_reg_cnt_reset", v == 16'd0 && st_v[15:12] == 4'd0 && !tr_ack &&
              tr_stat_pre == 2'd0 && tr_stat_post == 2'd0,
              $sformatf("TR_CNT=%h STATUS=%h ack=%b", v, st_v, tr_ack));
        wr(A_TRMAX, 16'd0);
        rd(A_TRMAX, v);
        check("tr_reg_max_zero_refused", v == 16'd255 && wr_refused, $sformatf("TR_MAX=%0d refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(A_TRMAX, 16'd1024);
        rd(A_TRMAX, v);
        check("tr_reg_max_1024_refused", v == 16'd255 && wr_refused, $sformatf("TR_MAX=%0d refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(A_TRINIT, 16'h0045);                    // pre 5 + post 4 > 8
        rd(A_TRINIT, v);
        check("tr_reg_init_sum_refused", v == 16'h0040 && wr_refused, $sformatf("TR_INIT=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(A_TRCNT, 16'd0);
        check("tr_reg_cnt_readonly", wr_refused, $sformatf("refused=%b", wr_refused));
        wr(8'h00, 16'h00B8); repeat (2) @(posedge wclk);
        wr(A_TRMAX, 16'd1023);
        rd(A_TRMAX, v);
        check("tr_reg_max_1023", v == 16'd1023 && !wr_refused, $sformatf("TR_MAX=%0d refused=%b", v, wr_refused));
        wr(A_TRMAX, 16'd255);

        // training off: the FFE write works as before, a request is answered "not
        // updated" and changes and counts nothing; fields without tr_valid: no answer
        wr(8'h07, 16'd4);                          // BIAS_WAIT 4
        bring_up_ctrl(16'h0001, fin);              // EN only: READY without calibration
        wr(8'h01, 16'h0021);                       // pre 1, post 2
        rd(8'h01, v);
        check("tr_off_ffe_write", fin && ready && v == 16'h0021 && !wr_refused &&
              ffe_pre == therm(1) && ffe_post == therm(2),
              $sformatf("ready=%b FFE=%h refused=%b", ready, v, wr_refused));
        tstep("tr_off_ignored", 2'd0, 2'd1, 2'd1, 2'd0, 2'd0, 1, 2, 0);
        rd(A_TRCNT, v);
        ev_v = tap_events;
        @(negedge wclk);
        tr_cmd = 2'd0; tr_pre = 2'd1; tr_post = 2'd2;
        errs = 0;
        repeat (30) begin @(posedge wclk); #0.1; if (tr_ack !== 1'b0) errs++; end
        tr_cmd = 2'd0; tr_pre = 2'd0; tr_post = 2'd0;
        rd(A_TRCNT, c_v);
        check("tr_no_valid_nothing", errs == 0 && tap_events == ev_v && c_v == v,
              $sformatf("ack high cycles=%0d tap changes=%0d TR_CNT %0d -> %0d", errs, tap_events - ev_v, v, c_v));

        // training on (a session starts with TR_EN 0 -> 1, the sequencer READY)
        wr(8'h00, 16'h0201);                       // EN, TR_EN
        rd(8'h10, st_v);
        check("tr_on_status", st_v[12] && !st_v[13] && !st_v[14] && ready,
              $sformatf("STATUS=%h", st_v));
        // every status, from TR_INIT (pre 0, post 4)
        tstep("tr_init",             2'd2, 2'd0, 2'd0, 2'd1, 2'd1, 0, 4, 1);
        tstep("tr_pre_inc",          2'd0, 2'd1, 2'd0, 2'd1, 2'd0, 1, 4, 1);
        tstep("tr_post_dec",         2'd0, 2'd0, 2'd2, 2'd0, 2'd1, 1, 3, 1);
        tstep("tr_pre_dec",          2'd0, 2'd2, 2'd0, 2'd1, 2'd0, 0, 3, 1);
        tstep("tr_pre_at_min",       2'd0, 2'd2, 2'd0, 2'd2, 2'd0, 0, 3, 1);
        tstep("tr_pre_min_post_dec", 2'd0, 2'd2, 2'd2, 2'd2, 2'd1, 0, 2, 1);
        tstep("tr_post_dec_1",       2'd0, 2'd0, 2'd2, 2'd0, 2'd1, 0, 1, 1);
        tstep("tr_post_dec_0",       2'd0, 2'd0, 2'd2, 2'd0, 2'd1, 0, 0, 1);
        tstep("tr_post_at_min",      2'd0, 2'd0, 2'd2, 2'd0, 2'd2, 0, 0, 1);
        tstep("tr_hold_hold",        2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 0, 0, 1);
        for (int k = 1; k <= 8; k++)
            tstep($sformatf("tr_pre_up_%0d", k), 2'd0, 2'd1, 2'd0, 2'd1, 2'd0, k, 0, 1);
        tstep("tr_pre_at_max_8",     2'd0, 2'd1, 2'd0, 2'd3, 2'd0, 8, 0, 1);
        tstep("tr_post_at_max_sum",  2'd0, 2'd0, 2'd1, 2'd0, 2'd3, 8, 0, 1);
        // at a sum of 8 a move from one tap to the other: the decrement goes first
        tstep("tr_shift_to_post",    2'd0, 2'd2, 2'd1, 2'd1, 2'd1, 7, 1, 1);
        tstep("tr_shift_to_pre",     2'd0, 2'd1, 2'd2, 2'd1, 2'd1, 8, 0, 1);
        tstep("tr_preset",           2'd1, 2'd0, 2'd0, 2'd1, 2'd1, 0, 0, 1);
        for (int k = 1; k <= 4; k++)
            tstep($sformatf("tr_both_up_%0d", k), 2'd0, 2'd1, 2'd1, 2'd1, 2'd1, k, k, 1);
        tstep("tr_sum8_pre_at_max",  2'd0, 2'd1, 2'd0, 2'd3, 2'd0, 4, 4, 1);
        tstep("tr_sum8_post_at_max", 2'd0, 2'd0, 2'd1, 2'd0, 2'd3, 4, 4, 1);
        tstep("tr_sum8_both_at_max", 2'd0, 2'd1, 2'd1, 2'd3, 2'd3, 4, 4, 1);
        tstep("tr_post_dec_sum7",    2'd0, 2'd0, 2'd2, 2'd0, 2'd1, 4, 3, 1);
        // both incremented at a sum of 7: pre moves, post answers at maximum
        tstep("tr_sum7_both_inc",    2'd0, 2'd1, 2'd1, 2'd1, 2'd3, 5, 3, 1);
        // a reserved field refuses the whole request, flagged and counted
        tstep("tr_rsvd_pre",         2'd0, 2'd3, 2'd1, 2'd0, 2'd0, 5, 3, 1);
        tstep("tr_rsvd_post",        2'd0, 2'd2, 2'd3, 2'd0, 2'd0, 5, 3, 1);
        rd(8'h10, st_v);
        rd(A_TRCNT, v);
        check("tr_rsvd_flagged", st_v[15] && st_v[12] && v[15:10] == 6'd2,
              $sformatf("STATUS=%h TR_CNT refused=%0d (want 2)", st_v, v[15:10]));
        // writes of FFE, TR_INIT and TR_MAX are refused while TR_EN is set
        wr(8'h01, 16'h0011);
        rd(8'h01, v);
        check("tr_on_ffe_refused", v == 16'h0035 && wr_refused, $sformatf("FFE=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h02B9); repeat (2) @(posedge wclk);   // CLR (EN, TR_EN kept)
        rd(8'h10, st_v);
        check("tr_clr_keeps_session", !wr_refused && !st_v[15] && st_v[12],
              $sformatf("refused=%b STATUS=%h", wr_refused, st_v));
        wr(A_TRINIT, 16'h0012);
        rd(A_TRINIT, v);
        check("tr_on_init_refused", v == 16'h0040 && wr_refused, $sformatf("TR_INIT=%h refused=%b", v, wr_refused));
        wr(8'h00, 16'h02B9); repeat (2) @(posedge wclk);
        wr(A_TRMAX, 16'd7);
        rd(A_TRMAX, v);
        check("tr_on_max_refused", v == 16'd255 && wr_refused, $sformatf("TR_MAX=%0d refused=%b", v, wr_refused));
        wr(8'h00, 16'h02B9); repeat (2) @(posedge wclk);
        tstep("tr_init_again",       2'd2, 2'd0, 2'd0, 2'd1, 2'd1, 0, 4, 1);
        // two requests back to back, each applied once
        ev_v = tap_events;
        rd(A_TRCNT, v);
        treq(2'd0, 2'd1, 2'd0, 0, sp_v, sq_v, ok_v);
        treq(2'd0, 2'd1, 2'd0, 0, sp2_v, sq2_v, ok2_v);
        repeat (2) @(posedge wclk);
        rd(8'h01, f_v);
        rd(A_TRCNT, c_v);
        check("tr_back_to_back", ok_v && ok2_v && sp_v == 2'd1 && sp2_v == 2'd1 && sq_v == 2'd0 &&
              sq2_v == 2'd0 && f_v == 16'h0042 && tap_events - ev_v == 2 && c_v[9:0] == v[9:0] + 10'd2,
              $sformatf("acks=%b%b statuses %0d/%0d %0d/%0d FFE=%h (want 42) tap changes=%0d (want 2) TR_CNT %0d -> %0d",
                        ok_v, ok2_v, sp_v, sq_v, sp2_v, sq2_v, f_v, tap_events - ev_v, v[9:0], c_v[9:0]));
        // tr_valid held 40 cycles after tr_ack: applied once, the status held
        ev_v = tap_events;
        treq(2'd0, 2'd0, 2'd2, 40, sp_v, sq_v, ok_v);
        repeat (2) @(posedge wclk);
        rd(8'h01, f_v);
        check("tr_long_valid_once", ok_v && sq_v == 2'd1 && f_v == 16'h0032 && tap_events - ev_v == 1,
              $sformatf("ack=%b status post=%0d FFE=%h (want 32) tap changes=%0d (want 1)",
                        ok_v, sq_v, f_v, tap_events - ev_v));
        // done: nothing moves, the session ends; a later request is not applied
        tstep("tr_done",             2'd3, 2'd1, 2'd1, 2'd0, 2'd0, 2, 3, 1);
        rd(8'h10, st_v);
        check("tr_done_flagged", st_v[13] && !st_v[12] && !st_v[14] && ready,
              $sformatf("STATUS=%h", st_v));
        tstep("tr_after_done",       2'd0, 2'd1, 2'd0, 2'd0, 2'd0, 2, 3, 0);
        rd(A_TRCNT, v);
        // 39 requests taken: 35 one by one, 2 back to back, the long one, done
        check("tr_cnt_session", v == {6'd2, 10'd39}, $sformatf("TR_CNT requests=%0d (want 39) refused=%0d (want 2)", v[9:0], v[15:10]));
        // TR_EN cleared: the taps stay, FFE writes work again
        wr(8'h00, 16'h0001);
        rd(8'h01, v);
        wr(8'h01, 16'h0017);
        rd(8'h01, f_v);
        check("tr_off_again_ffe_write", v == 16'h0032 && f_v == 16'h0017 && !wr_refused,
              $sformatf("FFE kept=%h written=%h refused=%b", v, f_v, wr_refused));

        // the time-out: TR_MAX 5, TR_INIT pre 2 post 1; a new session clears the
        // count and the flags; five requests applied, the fifth sets TR_TOUT
        wr(A_TRMAX, 16'd5);
        wr(A_TRINIT, 16'h0012);
        wr(8'h00, 16'h0201);
        rd(A_TRCNT, v);
        rd(8'h10, st_v);
        check("tr_session_restart", v == 16'd0 && st_v[12] && !st_v[13] && !st_v[14] && !st_v[15],
              $sformatf("TR_CNT=%h STATUS=%h", v, st_v));
        tstep("tr_tout_init",        2'd2, 2'd0, 2'd0, 2'd1, 2'd1, 2, 1, 1);
        tstep("tr_tout_2",           2'd0, 2'd0, 2'd1, 2'd0, 2'd1, 2, 2, 1);
        tstep("tr_tout_3",           2'd0, 2'd0, 2'd1, 2'd0, 2'd1, 2, 3, 1);
        tstep("tr_tout_4",           2'd0, 2'd0, 2'd1, 2'd0, 2'd1, 2, 4, 1);
        rd(8'h10, st_v);
        check("tr_tout_not_yet", !st_v[14] && st_v[12], $sformatf("STATUS=%h", st_v));
        tstep("tr_tout_5",           2'd0, 2'd0, 2'd1, 2'd0, 2'd1, 2, 5, 1);
        rd(8'h10, st_v);
        check("tr_tout_flagged", st_v[14] && !st_v[13] && !st_v[12] && ready, $sformatf("STATUS=%h", st_v));
        tstep("tr_tout_6_refused",   2'd0, 2'd0, 2'd1, 2'd0, 2'd0, 2, 5, 0);
        rd(A_TRCNT, v);
        check("tr_tout_count", v == 16'd5, $sformatf("TR_CNT=%0d (TR_MAX 5)", v));

        // the order against the sequencer and the duty loop: requests during the bias
        // wait and while the loop runs (bring-up and CTRL.CAL's rerun) are answered
        // "not updated" and not counted; once READY they apply, and the session goes
        // on across the rerun. The calibration converges as without training.
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 401);
        do_reset();
        wr(8'h07, 16'd300);                        // BIAS_WAIT 300
        wr(8'h00, 16'h0219);                       // EN, DCC_I, DCC_Q, TR_EN (CAP_AUTO off)
        repeat (3) @(posedge wclk);
        in_state = (dut.sq == dut.Q_BIAS);
        tstep("tr_refused_in_bias",  2'd0, 2'd0, 2'd1, 2'd0, 2'd0, 0, 0, 0);
        check("tr_refused_in_bias_state", in_state && dut.sq == dut.Q_BIAS,
              $sformatf("sequencer in the bias wait before=%b after=%b", in_state, dut.sq == dut.Q_BIAS));
        cyc = 0;
        while (!dut.loop_busy && cyc < 100000) begin @(posedge wclk); cyc++; end
        tstep("tr_refused_loop_busy", 2'd2, 2'd0, 2'd0, 2'd0, 2'd0, 0, 0, 0);
        check("tr_refused_loop_busy_state", dut.loop_busy, $sformatf("loop busy after the request=%b", dut.loop_busy));
        wait_done(fin);
        rd(8'h10, st_v);
        check("tr_dcc_converged", fin && ready && st_v[1] && st_v[2] && st_v[12] &&
              dcc_i >= n50(45.0) - 1 && dcc_i <= n50(45.0) + 1 && dcc_q >= n50(55.0) - 1 && dcc_q <= n50(55.0) + 1,
              $sformatf("status=%h code_i=%0d code_q=%0d", st_v, dcc_i, dcc_q));
        tstep("tr_applied_ready",    2'd2, 2'd0, 2'd0, 2'd1, 2'd1, 0, 4, 1);
        wr(8'h00, 16'h021B);                       // CAL, TR_EN kept
        cyc = 0;
        while (!dut.loop_busy && cyc < 1000) begin @(posedge wclk); cyc++; end
        tstep("tr_refused_cal_rerun", 2'd0, 2'd1, 2'd0, 2'd0, 2'd0, 0, 4, 0);
        wait_done(fin);
        tstep("tr_applied_after_rerun", 2'd0, 2'd1, 2'd0, 2'd1, 2'd0, 1, 4, 1);
        rd(A_TRCNT, v);
        check("tr_session_across_rerun", fin && ready && v == 16'd2, $sformatf("ready=%b TR_CNT=%0d (want 2)", ready, v));

        // the handshake: three wclk edges from tr_valid to tr_ack, either way, always
        check("tr_handshake_edges", hs_up_min == 3 && hs_up_max == 3 && hs_dn_min == 3 && hs_dn_max == 3,
              $sformatf("edges valid to ack rise %0d..%0d fall %0d..%0d (want 3)",
                        hs_up_min, hs_up_max, hs_dn_min, hs_dn_max));
        wr(8'h00, 16'h0000);

        // every change of cap_sel, in both directions, moved the clocks once and by
        // 1.2 ns (one 7.6 ns wclk and one 4.4 ns clk312 period), no other period
        // than 6.4 / 3.2 ns came, and cap_sel never glitched
        check("clk_stretch_per_change", n_sel_up >= 5 && n_sel_down >= 5 &&
              n_sel_events == n_sel_up + n_sel_down && n_sel_glitch == 0 &&
              n_stretches == n_sel_events && n_w_long == n_stretches && n_c_long == n_stretches &&
              n_w_odd == 0 && n_c_odd == 0,
              $sformatf("cap_sel up=%0d down=%0d events=%0d glitches=%0d stretches=%0d long wclk=%0d clk312=%0d other periods wclk=%0d clk312=%0d normal wclk=%0d",
                        n_sel_up, n_sel_down, n_sel_events, n_sel_glitch, n_stretches, n_w_long,
                        n_c_long, n_w_odd, n_c_odd, n_w_norm));

        // every reset of the bench: both enables 1 in reset and out of it
        check("det_reset_high", det_reset_bad == 0 && n_resets >= 40,
              $sformatf("resets with an enable not 1=%0d of %0d", det_reset_bad, n_resets));
        $display("DONE checks=%0d failures=%0d", n_checks, n_fail);
        $finish;
    end
endmodule
