// dccloop_tb: the duty-correction loop of the RTL (qc_dcc_loop, as instantiated in
// qc_logic) closed around two bench models of the analog path (qc_dcc_model), one
// for I and one for Q. tb/dccloop.py writes the tables and runs it; it is not a
// self-checking bench (tb/qc_logic_tb.sv is), it prints what the loop did.
//
// Plusargs (all required, so that a missing one is an error, not a default):
//   +tab=FILE        128 numbers: duty in % of I at codes 0..63, then Q at 0..63
//   +gain=MV         detector gain, mV per % of duty error
//   +off_i=MV +off_q=MV   comparator offsets, mV
//   +noise=MV        comparator noise, mV rms
//   +seed=N          noise seed (I uses N, Q uses N + 1)
//   +start_i=C +start_q=C  start codes 0..63
//   +settle=N +endstop=N +maxsteps=N  loop settings (wclk cycles, pairs, steps)
//   +tau=NS          replica filter time constant
//   +maxcycles=N     bench bound in wclk cycles
// Output lines:
//   DEC n swap dec_i dec_q code_i code_q one per comparator decision, as sampled by
//                                        the loop (the raw decisions, before un-swapping)
//   RESULT code_i=.. code_q=.. converged_i=.. converged_q=.. timeout_i=..
//          timeout_q=.. decisions=.. violations=.. finished=0|1
`timescale 1ns/1ps
module dccloop_tb;
    logic wclk = 1'b0;
    logic rst_n = 1'b0;
    always #3.2 wclk = ~wclk;     // 156.25 MHz

    logic        start = 1'b0;
    logic        load_i = 1'b0, load_q = 1'b0;
    logic [5:0]  load_code = 6'd32;
    logic [11:0] settle;
    logic [7:0]  endstop;
    logic [9:0]  maxsteps;
    logic        dec_i, dec_q, dcc_clk, dcc_swap, busy;
    logic [5:0]  code_i, code_q;
    logic        conv_i, conv_q, tout_i, tout_q;
    logic [15:0] decisions;
    logic [7:0]  dither_i, dither_q;

    qc_dcc_loop dut (
        .clk(wclk), .rst_n, .start, .abort(1'b0), .en_i(1'b1), .en_q(1'b1),
        .settle_cycles(settle), .endstop_pairs(endstop), .max_steps(maxsteps),
        .load_i, .load_q, .load_code,
        .dec_i, .dec_q, .dcc_clk, .dcc_swap,
        .code_i, .code_q, .busy, .conv_i, .conv_q, .tout_i, .tout_q,
        .decisions, .dither_i, .dither_q
    );

    qc_dcc_model mi (.code(code_i), .dcc_clk, .dcc_swap, .dec(dec_i));
    qc_dcc_model mq (.code(code_q), .dcc_clk, .dcc_swap, .dec(dec_q));

    string  tab;
    real    gain, off_i, off_q, noise, tau;
    integer seed, start_i, start_q, n_settle, n_endstop, n_maxsteps, maxcycles;
    integer fd, k, r, cycles;
    real    x;

    task automatic need(input bit ok, input string what);
        if (!ok) begin
            $display("ERROR missing or bad plusarg %s", what);
            $finish;
        end
    endtask

    initial begin
        need($value$plusargs("tab=%s", tab), "tab");
        need($value$plusargs("gain=%f", gain), "gain");
        need($value$plusargs("off_i=%f", off_i), "off_i");
        need($value$plusargs("off_q=%f", off_q), "off_q");
        need($value$plusargs("noise=%f", noise), "noise");
        need($value$plusargs("seed=%d", seed), "seed");
        need($value$plusargs("start_i=%d", start_i), "start_i");
        need($value$plusargs("start_q=%d", start_q), "start_q");
        need($value$plusargs("settle=%d", n_settle), "settle");
        need($value$plusargs("endstop=%d", n_endstop), "endstop");
        need($value$plusargs("maxsteps=%d", n_maxsteps), "maxsteps");
        need($value$plusargs("tau=%f", tau), "tau");
        need($value$plusargs("maxcycles=%d", maxcycles), "maxcycles");
        need(start_i >= 0 && start_i < 64 && start_q >= 0 && start_q < 64, "start code range");
        need(n_settle >= 1 && n_settle < 4096 && n_endstop >= 1 && n_endstop < 256 &&
             n_maxsteps >= 1 && n_maxsteps < 1024, "loop setting range");

        fd = $fopen(tab, "r");
        need(fd != 0, "tab (cannot open)");
        for (k = 0; k < 128; k = k + 1) begin
            r = $fscanf(fd, "%f", x);
            need(r == 1, "tab (fewer than 128 numbers)");
            if (k < 64) mi.duty_tab[k] = x; else mq.duty_tab[k - 64] = x;
        end
        $fclose(fd);

        mi.gain_mv = gain;  mq.gain_mv = gain;
        mi.offset_mv = off_i; mq.offset_mv = off_q;
        mi.noise_mv = noise; mq.noise_mv = noise;
        mi.seed = seed; mq.seed = seed + 1;
        mi.tau_ns = tau; mq.tau_ns = tau;
        settle = n_settle[11:0];
        endstop = n_endstop[7:0];
        maxsteps = n_maxsteps[9:0];

        // reset, then load the start codes as the register block would
        #20 rst_n = 1'b1;
        @(posedge wclk); #0.1;
        load_i = 1'b1; load_code = start_i[5:0];
        @(posedge wclk); #0.1;
        load_i = 1'b0; load_q = 1'b1; load_code = start_q[5:0];
        @(posedge wclk); #0.1;
        load_q = 1'b0;
        // let the filters settle on the start codes (10 time constants)
        repeat (40) @(posedge wclk);
        #0.1 start = 1'b1;
        @(posedge wclk); #0.1 start = 1'b0;
        cycles = 0;
        @(posedge wclk);
        while (busy && cycles < maxcycles) begin
            @(posedge wclk);
            cycles = cycles + 1;
        end
        $display("RESULT code_i=%0d code_q=%0d converged_i=%0d converged_q=%0d timeout_i=%0d timeout_q=%0d decisions=%0d violations=%0d finished=%0d",
                 code_i, code_q, conv_i, conv_q, tout_i, tout_q, decisions,
                 mi.violations + mq.violations, !busy);
        $finish;
    end

    // one line per decision, at the cycle the loop samples it (P3 of qc_dcc_loop)
    always @(posedge wclk) begin
        if (dut.seq == dut.S_DECIDE && dut.phase == 3'd3)
            $display("DEC %0d %0d %0d %0d %0d %0d", decisions + 16'd1, dcc_swap,
                     dec_i, dec_q, code_i, code_q);
    end
endmodule
