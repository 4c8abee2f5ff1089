// qc_logic_tb: self-checking bench of qc_logic (Icarus, -g2012).
//
// The loops are closed around bench models of the analog parts of qc_tx:
//   duty path (tb/qc_dcc_model.sv, one for I and one for Q): the corrector's duty
//     against code, linear from 38.7 % (code 0) to 61.0 % (code 63) plus the
//     input duty error (input duty - 50); a 20 ns first-order replica filter; the
//     comparator: dec = (gain (duty - 50) (swap ? -1 : 1) + offset + noise) > 0,
//     gain 8 mV/%, Gaussian noise from fixed seeds;
//   capture phase: per-phase read patterns: the k-th read the sequencer takes
//     with cap_sel = p (a wclk cycle it spends in Q_CAP_READ) sees bit k of
//     late_pat[p]; cap_late changes 1 ns after the edge of a read, never near one;
//   divider chain: clk312 and wclk run only while div_rst is low; wclk rises with
//     every second rising edge of clk312.
// Cases (each a fresh reset and bring-up unless said):
//   reg_*      register writes out of range refused and flagged, in-range accepted
//   abort_*    CTRL.EN cleared during a calibration stops the loop and dcc_clk
//   dcc_*      duty calibration from 45 % and 55 % inputs, offsets 0 and +-20 mV:
//              both channels converge within one code of the table's 50 % code
//              (the code nearest 50 %) and a duty error under 0.5 %; I alone (Q keeps its code); CTRL.CAL
//              reruns the calibration
//   range_*    input duties of 35 % and 65 %, beyond the corrector's range: the
//              channel times out, is flagged and does not report convergence
//   cap_*      capture phase, N reads per phase: the phase with fewer late reads
//              kept, phase 0 fewer and phase 1 fewer, each with either phase tried
//              first (a swapped choice fails both); a tie keeps the first phase;
//              never late (the other phase is not read); one phase clean; all
//              late (CAP_TOUT and CAP_BOTH flagged, bring-up still READY); the
//              read count from CAP_CFG[15:12]; the step's length in cycles;
//              CAP_AUTO off; CAP_CFG writes out of range refused
//   order_*    the 64:32 stage sends word[0] first, then word[1], ... word[63]
//   prbs_*     the generator against the first 254 bits of prbs7() (tests/cases)
//   chk_*      the checker on the looped-back generator stream, 6 errors injected
// Plusarg: +prbs=FILE, the reference bits (tests/cases/prbs7_254.txt).
// Output: "CHECK name PASS|FAIL detail" for every check, "MISS name detail" for each
// failed one, "FIGURE calib_timeout_flagged N", and "DONE checks=N failures=N" last.
`timescale 1ns/1ps
module qc_logic_tb;
    // ------------------------------------------------------------ clocks
    logic rst_n;                  // x until the first reset: its fall is an edge
    logic div_rst;
    logic clk312 = 1'b0, wclk = 1'b0;
    // watchdog by count: half-periods of the 3.2 ns source (the whole bench needs
    // about 100,000); past the bound the bench stops without its DONE line
    integer half_periods = 0;
    always #1.6 begin
        clk312 = div_rst ? 1'b0 : ~clk312;
        half_periods++;
        if (half_periods > 2000000) begin
            $display("ERROR watchdog: %0d source half-periods, the bench did not end", half_periods);
            $finish;
        end
    end
    always @(posedge clk312) wclk <= ~wclk;
    always @(posedge div_rst) wclk <= 1'b0;

    // ------------------------------------------------------------ DUT
    logic [63:0] word = '0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0, reg_rdata;
    logic        ready, dcc_tout_i, dcc_tout_q, cap_tout, wr_refused;
    logic [31:0] ser_d;
    logic [7:0]  ffe_pre, ffe_post;
    logic [5:0]  dcc_i, dcc_q;
    logic        dcc_clk, dcc_swap, dcc_i_dec, dcc_q_dec, en, cap_sel, cap_late;
    logic [15:0] late_pat [0:1];
    integer      rd_idx [0:1];
    integer      cap_cycles = 0;       // wclk cycles the sequencer spent in the capture step
    initial begin
        late_pat[0] = 16'h0000; late_pat[1] = 16'h0000;
        rd_idx[0] = 0; rd_idx[1] = 0;
    end
    assign cap_late = late_pat[cap_sel][rd_idx[cap_sel] > 15 ? 15 : rd_idx[cap_sel]];

    qc_logic dut (.*);

    qc_dcc_model mi (.code(dcc_i), .dcc_clk, .dcc_swap, .dec(dcc_i_dec));
    qc_dcc_model mq (.code(dcc_q), .dcc_clk, .dcc_swap, .dec(dcc_q_dec));

    // a read of cap_late is the edge that ends a cycle in Q_CAP_READ: the model
    // moves that phase to its next pattern bit 1 ns later
    always @(posedge wclk) begin : cap_model
        integer ph;
        if (dut.sq == dut.Q_CAP_WAIT || dut.sq == dut.Q_CAP_READ) cap_cycles++;
        if (dut.sq == dut.Q_CAP_READ) begin
            ph = dut.cap_sel_r;
            #1.0 rd_idx[ph] = rd_idx[ph] + 1;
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

    // register access on wclk
    task automatic wr(input logic [7:0] a, input logic [15:0] d);
        @(negedge wclk);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge wclk);
        reg_we = 1'b0;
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
    endtask

    // the table's 50 % point as a code (linear table), and the code nearest it
    function automatic real c50(input real din);
        c50 = (50.0 - (38.7 + din - 50.0)) * 63.0 / 22.3;
    endfunction
    function automatic integer n50(input real din);
        n50 = $rtoi(c50(din) + 0.5);
    endfunction

    task automatic do_reset;
        rst_n = 1'b0;
        rd_idx[0] = 0; rd_idx[1] = 0;
        cap_cycles = 0;
        #20;
        rst_n = 1'b1;
        repeat (4) @(posedge wclk);
    endtask

    // bring up with CTRL = EN | DCC_I | DCC_Q | CAP_AUTO and wait (bounded) for the end
    integer cyc;
    task automatic bring_up(output bit finished);
        bring_up_ctrl(16'h0039, finished);
    endtask
    task automatic bring_up_ctrl(input logic [15:0] ctrl, output bit finished);
        wr(8'h00, ctrl);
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
        check({name, "_counts"}, cnt == {6'd0, want_cnt} && rd_idx[0] == want_rd0 && rd_idx[1] == want_rd1,
              $sformatf("CAP_CNT=%h (want %h) reads=%0d,%0d (want %0d,%0d)", cnt, want_cnt,
                        rd_idx[0], rd_idx[1], want_rd0, want_rd1));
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

    // ------------------------------------------------------------ main
    logic [15:0] v;
    bit          fin;
    logic [63:0] words [0:31];
    logic        ref_bits [0:253];
    integer      start, first_ok, errs;
    integer      calib_timeout_flagged = 0;
    integer      wseed;
    string       prbs_file;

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
        set_duty(50.0, 50.0, 0.0, 0.0, 0.0, 11);
        do_reset();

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
        check("reg_div_rst", div_rst == 1'b0 && en == 1'b0, $sformatf("div_rst=%b en=%b", div_rst, en));

        // a duty-code write while the loop runs is refused
        set_duty(45.0, 55.0, 0.0, 0.0, 0.5, 21);
        do_reset();
        wr(8'h00, 16'h0039);
        cyc = 0;
        while (!dut.loop_busy && cyc < 100000) begin @(posedge wclk); cyc++; end
        wr(8'h02, 16'd10);
        check("reg_dcc_busy_refused", dut.loop_busy && wr_refused && dcc_i != 6'd10,
              $sformatf("busy=%b refused=%b code_i=%0d", dut.loop_busy, wr_refused, dcc_i));
        // turning the macro off stops the loop and its comparator clock at once
        wr(8'h00, 16'h0038);
        repeat (2) @(posedge wclk);
        errs = 0;
        repeat (100) begin @(posedge wclk); #0.1; if (dcc_clk !== 1'b0) errs++; end
        check("abort_stops_loop", !dut.loop_busy && !en && errs == 0 && !ready,
              $sformatf("busy=%b en=%b dcc_clk high cycles=%0d", dut.loop_busy, en, errs));
        wr(8'h02, 16'd12);
        check("abort_code_writable", dcc_i == 6'd12, $sformatf("code_i=%0d", dcc_i));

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
        cyc = 0;
        fin = 1'b0;
        while (cyc < 200000 && !fin) begin
            @(posedge wclk); cyc++;
            fin = ready || dut.sq == dut.Q_FAILED;
        end
        rd(8'h10, v);
        check("dcc_i_only", fin && ready && v[1] && !v[2] && dcc_q == 6'd40 &&
              dcc_i >= n50(45.0) - 1 && dcc_i <= n50(45.0) + 1,
              $sformatf("status=%h code_i=%0d code_q=%0d", v, dcc_i, dcc_q));
        wr(8'h00, 16'h003B);                       // EN, CAL, DCC_I, DCC_Q, CAP_AUTO
        repeat (4) @(posedge wclk);
        check("dcc_cal_restarts", dut.loop_busy && !ready, $sformatf("busy=%b ready=%b", dut.loop_busy, ready));
        cyc = 0;
        fin = 1'b0;
        while (cyc < 200000 && !fin) begin
            @(posedge wclk); cyc++;
            fin = ready || dut.sq == dut.Q_FAILED;
        end
        rd(8'h10, v);
        check("dcc_cal_rerun", fin && ready && v[1] && v[2] &&
              dcc_q >= n50(55.0) - 1 && dcc_q <= n50(55.0) + 1,
              $sformatf("status=%h code_i=%0d code_q=%0d", v, dcc_i, dcc_q));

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
        calib_timeout_flagged = (fin && dcc_tout_i && v[3] && !v[1] && !ready) ? 1 : 0;

        set_duty(50.0, 65.0, 0.0, 0.0, 0.5, 202);
        do_reset();
        bring_up(fin);
        rd(8'h10, v);
        check("range_high_flagged", fin && dcc_tout_q && v[4] && !v[2] && !ready,
              $sformatf("status=%h tout_q=%b", v, dcc_tout_q));
        check("range_high_end_stop", dcc_q == 6'd0, $sformatf("code_q=%0d", dcc_q));
        check("range_high_other_converged", v[1] && !v[3], $sformatf("status=%h", v));
        $display("FIGURE calib_timeout_flagged %0d", calib_timeout_flagged && dcc_tout_q && !v[2]);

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
        cap_case("cap_never_late_man1",16'h0079, 16'hFFFF, 16'h0000, 1'b1, 1'b0, 1'b0, 10'h200, 0, 8);
        // a late read on phase 0 only: phase 1 kept, no flag
        cap_case("cap_one_clean",      16'h0039, 16'h0080, 16'h0000, 1'b1, 1'b0, 1'b0, 10'h301, 8, 8);
        // every read late: flagged (CAP_TOUT, CAP_BOTH), the first phase kept, READY
        cap_case("cap_all_late",       16'h0039, 16'hFFFF, 16'hFFFF, 1'b0, 1'b1, 1'b1, 10'h388, 8, 8);
        cap_case("cap_all_late_man1",  16'h0079, 16'hFFFF, 16'hFFFF, 1'b1, 1'b1, 1'b1, 10'h388, 8, 8);
        check("cap_all_late_pin", cap_tout, $sformatf("cap_tout=%b", cap_tout));
        // the reset values' step, going back to the first phase: 2 N (S + 1) + S + 6
        late_pat[0] = 16'h0042; late_pat[1] = 16'h00DB;
        do_reset();
        bring_up(fin);
        check("cap_step_cycles", fin && cap_cycles == 2 * 8 * 65 + 64 + 6,
              $sformatf("cycles=%0d (bound %0d)", cap_cycles, 2 * 8 * 65 + 64 + 6));
        // 3 reads per phase, 16 cycles: only the first three bits of each pattern
        // count (with eight reads phase 0 would be kept: 2 late against 5)
        late_pat[0] = 16'h0006; late_pat[1] = 16'hFFF1;
        do_reset();
        wr(8'h08, 16'h3010);
        bring_up(fin);
        rd(8'h14, v);
        check("cap_reads_from_cfg", fin && ready && cap_sel == 1'b1 && v == 16'h0312 &&
              rd_idx[0] == 3 && rd_idx[1] == 3 && cap_cycles == 2 * 3 * 17 + 4,
              $sformatf("cap_sel=%b CAP_CNT=%h reads=%0d,%0d cycles=%0d", cap_sel, v,
                        rd_idx[0], rd_idx[1], cap_cycles));
        // CAP_AUTO off: cap_sel follows CAP_MAN, nothing is read
        late_pat[0] = 16'hFFFF; late_pat[1] = 16'hFFFF;
        do_reset();
        bring_up_ctrl(16'h0059, fin);
        rd(8'h10, v);
        check("cap_manual", fin && ready && cap_sel == 1'b1 && v[8] && !v[5] && !v[11] &&
              rd_idx[0] == 0 && rd_idx[1] == 0,
              $sformatf("cap_sel=%b status=%h reads=%0d,%0d", cap_sel, v, rd_idx[0], rd_idx[1]));
        late_pat[0] = 16'h0000; late_pat[1] = 16'h0000;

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

        $display("DONE checks=%0d failures=%0d", n_checks, n_fail);
        $finish;
    end
endmodule
