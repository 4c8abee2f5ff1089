* dcc_det: the duty detector of both quarter-rate clocks (Quad-Carve specification,
* the paragraph on the divider chain, bias and duty correction).
*
* For each of I and Q a limiting replica stage (dcc_lim) takes the clock at the point
* of use, the carve clock pins cip/cin and cqp/cqn of qc_tx, and steers 100 uA between
* two 8 kohm loads: its outputs swing +-0.8 V with levels set by those loads alone, so
* that the average of its difference follows the clock's crossings, not the pins'
* levels (docs/failures/dcc-detector-clock-level-offset.md). A replica low-pass filter
* (dcc_lpf) delivers that average ap - an (scaled by 0.763 and at 0.763 x the
* limiter's output level, about 1.02 V at tt); a StrongARM comparator (strongarm)
* decides its sign at each rising edge of dcc_clk. dcc_swap exchanges the
* comparator's inputs (its own transmission gates), so that on alternate decisions its
* offset enters with the other sign.
* Convention (the logic's): dcc_i_dec = 1 with dcc_swap = 0 means that the duty of I
* (the time cip > cin) is above 50 %; with dcc_swap = 1 the decision is inverted.
* Both comparators share dcc_clk and dcc_swap; dcc_clk, dcc_swap and the decisions
* are 1.2 V CMOS (vdd). vb_clk biases the limiters' tails (bias_gen's clock line,
* 6 units of 50 uA a limiter, 12 in all).
* Supply: the two limiters draw 0.63 mA from vcc (0.313 mA each at tt, 0.312 to 0.317 mA
* over the four corners: pair 0.1 mA, followers 2 x 0.1 mA, the filter's DC current;
* benches/dcc_lpf_tran.py on the schematics with the present bias_gen); the filters and
* comparators draw no static current. The carve pins see each limiter's bases (2.5 to
* 6.3 fF a pin at 2.5 GHz, by state) in place of dcc_lpf's 4.6 fF and 250 kohm.
* Measured (benches/dcc.py through signoff sim of the dcc bench, schematic netlists; the
* bench clocks of benches/clocksrc.py, 600 mVppd at the pins, and the balanced start of
* docs/failures/dcc-bench-thermal-start.md; details in cells/dcc_lim.sch): duty error
* after correction (duty_error_pct), duty_in 45 / 55 %: tt 0.29 / 0.08, ss_hot 0.72 / 0.17,
* ss_cold 0.25 / 0.16, ff_cold 0.31 / 0.06 (run build/sim/dcc_corners); tt with 5
* mismatch samples: duty_in 45: 0.56, 0.05, 0.55, 0.29, 0.35; duty_in 55: 0.25, 0.44,
* 0.40, 0.39, 0.46 (run build/sim/dcc_mm); every loop converged. Those samples' decks drew
* other mismatch than the lane's devices (docs/failures/lane-samples-duty-draw.md); with
* the lane's draw and the cold start of benches/clkpath.py, 50 % in, samples 1 to 5: 0.03,
* 0.73, 0.27, 0.25, 0.19 % (build/sim/cold50; 45 and 55 % not rerun). Of that, up to one code
* (0.28 to 0.40 % of duty) is the loop's: with a band narrower than a code it takes the
* code above the zero. The detector's zero, the pins' duty that it reads as 50 % with
* its comparator's residual (det_zero_*_pct): 50.13 to 50.32 % at duty_in 45, 49.83 to
* 50.01 % at 55, 50.05 / 50.10 % at 50 (tt). The codes found, run on the clock path with
* the lane's own loads (benches/clkpath.py --loads lane, 16 to 24 ns after the start),
* give carve windows whose duties agree with this bench's within 0.06 % (tt at 45, 50
* and 55 %, ss_hot and ff_cold at 45 %, ss_cold at 55 %).
* The former figures (0.03 to 0.29 %, from a bench that started its clocks static) read
* the path 0.6 to 1.4 % low; the lane's windows of run C showed 0.75 to 0.93 %.
* The whole lane at tt with this detector (signoff sim ... lane --corner tt, run
* build/work/dcc/lane_tt, 1050 CPU s, the former duty flow's codes 35 / 35; not rerun
* here): PRBS7 0 errors in 128 bits, eye 198.9 mVppd and 0.875 UI at the far end,
* 21.04 pJ/bit (the limiters' 0.62 mA at 2.5 V is 0.16 pJ/bit).
*
* Instance order: the filters and comparators first, the limiters after them. ngspice
* draws a mismatch sample's device parameters in the order of the flattened instance
* list, so a device draws what it draws in the lane only where the same devices come
* before it. qc_tx lists dcc_det first, and this order lets the comparator-offset
* deck (benches/strongarm_tran.py: the two dcc_lpf and the two strongarm alone) draw
* them as the lane does; the clock-path deck (benches/clkpath.py) takes these lines
* themselves, in this order (docs/failures/lane-samples-duty-draw.md). Keep the order,
* or change those benches with it (their decks check it and refuse another).
*
* Ports: cip cin cqp cqn (L2 clocks), dcc_clk dcc_swap (in), dcc_i_dec dcc_q_dec
*        (out), vcc vdd vss, vb_clk (the limiters' tail bias)
.subckt dcc_det cip cin cqp cqn dcc_clk dcc_swap dcc_i_dec dcc_q_dec vcc vdd vss vb_clk
* dcc_lpf ports: ip in ap an vcc vss
xlpi ilp iln iap ian vcc vss dcc_lpf
xlpq qlp qln qap qan vcc vss dcc_lpf
* strongarm ports: ap an swap clk dec vcc vdd vss
xsai iap ian dcc_swap dcc_clk dcc_i_dec vcc vdd vss strongarm
xsaq qap qan dcc_swap dcc_clk dcc_q_dec vcc vdd vss strongarm
* dcc_lim ports: ip in op on vb vcc vss
xlmi cip cin ilp iln vb_clk vcc vss dcc_lim
xlmq cqp cqn qlp qln vb_clk vcc vss dcc_lim
.ends dcc_det
