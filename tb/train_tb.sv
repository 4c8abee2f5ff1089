// train_tb: the real qc_logic with its tap-training port driven, one request a line,
// from standard input (benches/trainloop.py: the far-end partner of model/partner.py
// over a pipe to vvp). Not a self-checking bench (tb/qc_logic_tb.sv is): it answers
// each request with what the logic's pins and registers show.
//
// Bring-up, as short as the registers allow: BIAS_WAIT 1, then CTRL = EN alone
// (DCC_I, DCC_Q and CAP_AUTO 0: no capture step, no duty calibration, cap_sel at
// CAP_MAN 0), so the sequencer goes OFF -> BIAS -> DCC_START -> READY in a few
// cycles; cap_late and the comparator decisions are tied low (never read then).
// Then CTRL = EN | TR_EN (0x0201) starts a training session; TR_INIT (pre 0, post 4)
// and TR_MAX (255) keep their reset values. Clocks: wclk 6.4 ns, clk312 3.2 ns,
// rising edges aligned; no stretched periods (cap_sel never changes).
//
// Input lines (standard input, Icarus's fd 32'h8000_0000):
//   REQ cmd pre post      one request, each field 0..3 (cmd 0 update, 1 preset,
//                         2 initialise, 3 done; pre/post 0 hold, 1 inc, 2 dec, 3 reserved)
//   END                   print the END line and finish
// Output lines (each flushed):
//   READY status=S trcnt=C pre=P post=Q       once, after the session started
//   ANS n sp sq pre post rpre rpost trcnt status up dn   per request: n counts the
//        requests here, sp/sq the statuses read while tr_ack was high, pre/post the codes
//        on the ffe_pre/ffe_post thermometer pins (-1: not a thermometer), rpre/rpost the
//        FFE register, trcnt TR_CNT[9:0], status STATUS (hex), all read 2 wclk cycles
//        after tr_ack fell; up and dn the wclk edges from tr_valid's rise to tr_ack's and
//        from its fall to tr_ack's (3 each by the port's rules)
//   END trcnt=C status=S
//   ERROR text            anything wrong (a bad line, end of input, no tr_ack within
//                         HS_MAX wclk cycles, no READY); the bench then finishes
// Every wait is bounded by a count of wclk cycles. Handshake: fields set and tr_valid
// raised between wclk edges (as tb/qc_logic_tb.sv's treq), held until tr_ack rises,
// dropped, and tr_ack waited low before the next request.
//
// Run: Icarus 13 (iverilog -g2012 with rtl/*.sv) through benches/trainloop.py, by
// tests/test_trainloop.py (directed requests, two trainings on synthetic channels) and
// by benches/model.py's training at tt and ss_hot (5 and 6 requests): compile and
// training 0.2 to 0.3 CPU s together; 200 requests over one pipe in the tests.
`timescale 1ns/1ps
module train_tb;
    localparam integer HS_MAX = 16;      // wclk cycles allowed for each edge of tr_ack (3 expected)
    localparam integer READY_MAX = 64;   // wclk cycles allowed from CTRL.EN to READY

    logic wclk = 1'b0, clk312 = 1'b0;
    always #1.6 clk312 = ~clk312;
    always #3.2 wclk = ~wclk;
    logic rst_n = 1'b0;

    logic [63:0] word = '0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0, reg_rdata;
    logic        ready, dcc_tout_i, dcc_tout_q, cap_tout, wr_refused;
    logic [31:0] ser_d;
    logic [7:0]  ffe_pre, ffe_post;
    logic [5:0]  dcc_i, dcc_q;
    logic        dcc_clk, dcc_swap, en, div_rst, cap_sel, cap_det_en, dcc_det_en;
    logic        dcc_i_dec = 1'b0, dcc_q_dec = 1'b0, cap_late = 1'b0;
    logic        tr_valid = 1'b0, tr_ack;
    logic [1:0]  tr_cmd = 2'd3, tr_pre = 2'd0, tr_post = 2'd0, tr_stat_pre, tr_stat_post;

    qc_logic dut (.*);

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

    // a thermometer code's count of ones, -1 when it is not a thermometer
    function automatic integer therm_code(input logic [7:0] t);
        therm_code = -1;
        for (int c = 0; c <= 8; c++)
            if (t === 8'((16'd1 << c) - 16'd1)) therm_code = c;
    endfunction

    task automatic fail(input string what);
        $display("ERROR %s", what);
        $fflush();
        $finish;
    endtask

    string       line;
    integer      r, n, cyc, up, cyc_dn, f_cmd, f_pre, f_post;
    logic [15:0] st, cnt, ffe;
    logic [1:0]  sp, sq;
    bit          done;

    initial begin
        #20 rst_n = 1'b1;
        repeat (4) @(posedge wclk);
        wr(8'h07, 16'd1);            // BIAS_WAIT 1
        wr(8'h00, 16'h0001);         // CTRL: EN only
        cyc = 0;
        while (!ready && cyc < READY_MAX) begin @(posedge wclk); cyc++; end
        if (!ready) fail($sformatf("the sequencer not READY within %0d wclk cycles", READY_MAX));
        wr(8'h00, 16'h0201);         // CTRL: EN | TR_EN, a session starts
        rd(8'h10, st);
        rd(8'h15, cnt);
        if (!st[12]) fail($sformatf("training not active after TR_EN (STATUS %h)", st));
        $display("READY status=%h trcnt=%0d pre=%0d post=%0d", st, cnt[9:0],
                 therm_code(ffe_pre), therm_code(ffe_post));
        $fflush();
        n = 0;
        done = 1'b0;
        while (!done) begin
            line = "";
            r = $fgets(line, 32'h8000_0000);
            if (r == 0) fail("end of input without END");
            if (line == "END\n" || line == "END") begin
                rd(8'h10, st);
                rd(8'h15, cnt);
                $display("END trcnt=%0d status=%h", cnt[9:0], st);
                $fflush();
                done = 1'b1;
            end else begin
                f_cmd = -1; f_pre = -1; f_post = -1;
                r = $sscanf(line, "REQ %d %d %d", f_cmd, f_pre, f_post);
                if (r != 3 || $isunknown(f_cmd) || $isunknown(f_pre) || $isunknown(f_post) ||
                    f_cmd < 0 || f_cmd > 3 || f_pre < 0 || f_pre > 3 || f_post < 0 || f_post > 3)
                    fail($sformatf("bad request line %s", line));
                // fields stable, then tr_valid, between wclk edges
                @(negedge wclk);
                #1.3;
                tr_cmd = f_cmd[1:0]; tr_pre = f_pre[1:0]; tr_post = f_post[1:0];
                #0.7 tr_valid = 1'b1;
                cyc = 0;
                while (tr_ack !== 1'b1 && cyc < HS_MAX) begin @(posedge wclk); cyc++; #0.1; end
                if (tr_ack !== 1'b1) fail($sformatf("no tr_ack within %0d wclk cycles", HS_MAX));
                sp = tr_stat_pre; sq = tr_stat_post;
                up = cyc;
                @(negedge wclk);
                #1.1 tr_valid = 1'b0;
                cyc = 0;
                while (tr_ack !== 1'b0 && cyc < HS_MAX) begin @(posedge wclk); cyc++; #0.1; end
                if (tr_ack !== 1'b0) fail($sformatf("tr_ack still high %0d wclk cycles after tr_valid fell", HS_MAX));
                cyc_dn = cyc;
                repeat (2) @(posedge wclk);
                rd(8'h01, ffe);
                rd(8'h15, cnt);
                rd(8'h10, st);
                n++;
                $display("ANS %0d %0d %0d %0d %0d %0d %0d %0d %h %0d %0d", n, sp, sq,
                         therm_code(ffe_pre), therm_code(ffe_post), ffe[3:0], ffe[7:4],
                         cnt[9:0], st, up, cyc_dn);
                $fflush();
            end
        end
        $finish;
    end
endmodule
