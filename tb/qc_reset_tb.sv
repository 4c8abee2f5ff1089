// qc_reset_tb: reset test of qc_logic (Icarus, -g2012).
//
// Every output bit of qc_logic must be known (0 or 1, never x or z):
//   1. during reset, with rst_n low and no clock running (the dividers that make
//      wclk and clk312 are held by div_rst, the inverse of rst_n), 20 ns after
//      rst_n falls from its unknown power-up value;
//   2. after reset, with the clocks running, at each of 64 wclk cycles after
//      rst_n rises (inputs held at known values, no register written).
// The clocks run once div_rst is low, whatever en is: the bring-up through en (in
// qc_tx the clocks run only while en is 1) is the main bench's case bringup_from_reset,
// whose failure benches/logic.py counts; a reset test stopped by its watchdog would
// end the logic bench with an error before that count.
// Output: "UNKNOWN phase port bit" for each unknown output bit (each bit once),
// "FIGURE reset_unknown_outputs N" (the number of distinct output bits that were
// unknown at any check), "FIGURE reset_checks N" (checks made) and
// "DONE checks=N failures=N".
`timescale 1ns/1ps
module qc_reset_tb;
    logic rst_n;                    // unknown at power-up
    logic div_rst;
    logic clk312 = 1'b0, wclk = 1'b0;
    logic run = 1'b0;
    integer half_periods = 0;     // watchdog by count (the test needs about 200)
    always #1.6 begin
        clk312 = (run && !div_rst) ? ~clk312 : 1'b0;
        half_periods++;
        if (half_periods > 100000) begin
            $display("ERROR watchdog: the reset test did not end");
            $finish;
        end
    end
    always @(posedge clk312) wclk <= ~wclk;

    logic [63:0] word = 64'hDEAD_BEEF_0123_4567;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_addr = 8'h10;
    logic [15:0] reg_wdata = 16'h0000, reg_rdata;
    logic        ready, dcc_tout_i, dcc_tout_q, cap_tout, wr_refused;
    logic [31:0] ser_d;
    logic [7:0]  ffe_pre, ffe_post;
    logic [5:0]  dcc_i, dcc_q;
    logic        dcc_clk, dcc_swap, en, cap_sel, cap_det_en, dcc_det_en;
    logic        dcc_i_dec = 1'b0, dcc_q_dec = 1'b0, cap_late = 1'b0;
    logic        tr_valid = 1'b0, tr_ack;
    logic [1:0]  tr_cmd = 2'd0, tr_pre = 2'd0, tr_post = 2'd0, tr_stat_pre, tr_stat_post;

    qc_logic dut (.*);

    // all outputs as one vector, with names for the report
    localparam int NOUT = 16 + 5 + 32 + 8 + 8 + 6 + 6 + 1 + 1 + 1 + 1 + 1 + 1 + 2 + 2 + 1 + 1;
    wire [NOUT-1:0] outs = {dcc_det_en, cap_det_en, tr_stat_post, tr_stat_pre, tr_ack,
                            reg_rdata, ready, dcc_tout_i, dcc_tout_q, cap_tout, wr_refused,
                            ser_d, ffe_pre, ffe_post, dcc_i, dcc_q, dcc_clk, dcc_swap,
                            en, div_rst, cap_sel};
    bit seen [0:NOUT-1];
    integer n_unknown = 0, n_checks = 0;

    function automatic string port_of(input integer b);
        // bit b of `outs`, counted from the least significant end
        if (b < 1)   return "cap_sel";
        if (b < 2)   return "div_rst";
        if (b < 3)   return "en";
        if (b < 4)   return "dcc_swap";
        if (b < 5)   return "dcc_clk";
        if (b < 11)  return $sformatf("dcc_q[%0d]", b - 5);
        if (b < 17)  return $sformatf("dcc_i[%0d]", b - 11);
        if (b < 25)  return $sformatf("ffe_post[%0d]", b - 17);
        if (b < 33)  return $sformatf("ffe_pre[%0d]", b - 25);
        if (b < 65)  return $sformatf("ser_d[%0d]", b - 33);
        if (b < 66)  return "wr_refused";
        if (b < 67)  return "cap_tout";
        if (b < 68)  return "dcc_tout_q";
        if (b < 69)  return "dcc_tout_i";
        if (b < 70)  return "ready";
        if (b < 86)  return $sformatf("reg_rdata[%0d]", b - 70);
        if (b < 87)  return "tr_ack";
        if (b < 89)  return $sformatf("tr_stat_pre[%0d]", b - 87);
        if (b < 91)  return $sformatf("tr_stat_post[%0d]", b - 89);
        if (b < 92)  return "cap_det_en";
        return "dcc_det_en";
    endfunction

    task automatic scan(input string phase);
        n_checks++;
        for (int b = 0; b < NOUT; b++)
            if (outs[b] !== 1'b0 && outs[b] !== 1'b1 && !seen[b]) begin
                seen[b] = 1'b1;
                n_unknown++;
                $display("UNKNOWN %s %s %b", phase, port_of(b), outs[b]);
            end
    endtask

    initial begin
        for (int b = 0; b < NOUT; b++) seen[b] = 1'b0;
        #5 rst_n = 1'b0;                 // power-up reset, no clocks yet
        run = 1'b1;                      // the source runs; div_rst holds the dividers
        #20 scan("in_reset");
        // every read address while in reset: the read mux must be known too
        for (int a = 0; a < 256; a++) begin
            reg_addr = a[7:0];
            #1 scan("in_reset_read");
        end
        reg_addr = 8'h10;
        #5 rst_n = 1'b1;
        repeat (64) begin
            @(posedge wclk);   // a wclk that never runs ends at the watchdog
            #1 scan("after_reset");
        end
        $display("FIGURE reset_unknown_outputs %0d", n_unknown);
        $display("FIGURE reset_checks %0d", n_checks);
        $display("DONE checks=%0d failures=%0d", n_checks, n_unknown);
        $finish;
    end
endmodule
