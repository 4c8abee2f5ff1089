// qc_dcc_model: bench model of one duty-correction path of qc_tx (not in the IP).
//
// It stands for dcc_corr (duty against code: a table of 64 duties in %), the
// replica low-pass filter dcc_lpf (first order, time constant tau_ns, acting on
// the duty) and the StrongARM comparator (gain in mV per % of duty error, an
// offset in mV that does not follow the swap, Gaussian noise of noise_mv rms
// drawn from a fixed seed):
//
//   dec = (gain * (duty_filtered - 50) * (swap ? -1 : 1) + offset + noise) > 0
//
// The decision is taken at the rising edge of dcc_clk and driven on dec
// t_valid_ns later; dec is x while dcc_clk is low and before t_valid_ns, so a
// loop that samples it at the wrong time reads x. Protocol errors are counted in
// `violations`: dcc_swap changing while dcc_clk is high, or less than
// min_setup_ns before a rising edge of dcc_clk.
//
// The parameters are variables that the bench sets before the loop starts
// (hierarchical assignment): duty_tab[0:63], gain_mv, offset_mv, noise_mv, seed,
// tau_ns, t_valid_ns, min_setup_ns.
`timescale 1ns/1ps
module qc_dcc_model (
    input  logic [5:0] code,
    input  logic       dcc_clk,
    input  logic       dcc_swap,
    output logic       dec
);
    real    duty_tab [0:63];
    real    gain_mv      = 8.0;
    real    offset_mv    = 0.0;
    real    noise_mv     = 0.0;
    integer seed         = 1;
    real    tau_ns       = 20.0;
    real    t_valid_ns   = 0.5;
    real    min_setup_ns = 6.4;

    integer violations = 0;
    integer decisions  = 0;
    real    last_duty  = 0.0;   // filtered duty at the last decision
    real    last_v     = 0.0;   // comparator input at the last decision (mV)

    // first-order filter state: f(t) = target + (f0 - target) exp(-(t - t0) / tau)
    real f0, target, t0;
    real t_swap;
    integer k;

    function automatic real filtered(input real t);
        filtered = target + (f0 - target) * $exp(-(t - t0) / tau_ns);
    endfunction

    initial begin
        for (k = 0; k < 64; k = k + 1) duty_tab[k] = 38.7 + 22.3 * k / 63.0;
        dec    = 1'bx;
        t_swap = -1.0e9;
        t0     = 0.0;
        f0     = 50.0;
        target = 50.0;
        #0;
        // start settled on the code present at time 0
        if (!$isunknown(code)) begin
            f0 = duty_tab[code];
            target = f0;
        end
    end

    // the corrector's code moves the filtered duty towards the new table value
    always @(code) begin
        if (!$isunknown(code)) begin
            f0     = filtered($realtime);
            t0     = $realtime;
            target = duty_tab[code];
        end
    end

    always @(dcc_swap) begin
        if (dcc_clk === 1'b1) violations = violations + 1;
        t_swap = $realtime;
    end

    real v, n;
    always @(posedge dcc_clk) begin
        if ($realtime - t_swap < min_setup_ns) violations = violations + 1;
        last_duty = filtered($realtime);
        n = (noise_mv > 0.0) ? noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
        v = gain_mv * (last_duty - 50.0) * ((dcc_swap === 1'b1) ? -1.0 : 1.0) + offset_mv + n;
        last_v = v;
        decisions = decisions + 1;
        if ($isunknown(dcc_swap)) violations = violations + 1;
        #(t_valid_ns);
        if (dcc_clk === 1'b1) dec = (v > 0.0);
    end

    always @(negedge dcc_clk) dec = 1'bx;
endmodule
