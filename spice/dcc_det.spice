* dcc_det: the duty detector of both quarter-rate clocks (Quad-Carve specification,
* the paragraph on the divider chain, bias and duty correction).
*
* For each of I and Q a replica low-pass filter (dcc_lpf) takes the clock at the
* point of use, the carve clock pins cip/cin and cqp/cqn of qc_tx, and delivers its
* average ap - an (scaled by 0.7 and at 0.7 x the pins' level); a StrongARM
* comparator (strongarm) decides its sign at each rising edge of dcc_clk. dcc_swap
* exchanges the comparator's inputs (its own transmission gates), so that on
* alternate decisions its offset enters with the other sign.
* Convention (the logic's): dcc_i_dec = 1 with dcc_swap = 0 means that the duty of I
* (the time cip > cin) is above 50 %; with dcc_swap = 1 the decision is inverted.
* Both comparators share dcc_clk and dcc_swap; dcc_clk, dcc_swap and the decisions
* are 1.2 V CMOS (vdd).
*
* Ports: cip cin cqp cqn (L2 clocks), dcc_clk dcc_swap (in), dcc_i_dec dcc_q_dec
*        (out), vcc vdd vss
.subckt dcc_det cip cin cqp cqn dcc_clk dcc_swap dcc_i_dec dcc_q_dec vcc vdd vss
* dcc_lpf ports: ip in ap an vcc vss
xlpi cip cin iap ian vcc vss dcc_lpf
xlpq cqp cqn qap qan vcc vss dcc_lpf
* strongarm ports: ap an swap clk dec vcc vdd vss
xsai iap ian dcc_swap dcc_clk dcc_i_dec vcc vdd vss strongarm
xsaq qap qan dcc_swap dcc_clk dcc_q_dec vcc vdd vss strongarm
.ends dcc_det
