# qc_logic.sdc: timing constraints of qc_logic (rtl/qc_logic.sv) for the stock
# OpenROAD flow (flow/config.mk). Times in ns, loads in pF (the kit's Liberty units).
#
# Clocks. Both come from the divider chain of the analog macro qc_tx
# (spice/qc_tx.spice): cml_div2 -> cml2cmos -> cmos_div2 x 3. The second cmos_div2
# gives clk312 (312.5 MHz); the third divides clk312 by 2 and gives wclk
# (156.25 MHz), so each rising edge of wclk follows a rising edge of clk312 by that
# divider's clock-to-output delay: 195 ps at ff_cold, 263 ps at tt, 369 ps at ss_hot
# (cells/cmos_div2.sch, benches/cmos_div2_tran.py). wclk is therefore clk312
# divided by 2: a 6.4 ns clock whose rising edges fall on every other rising edge
# of clk312, with the typical divider delay as its source latency. It is declared
# with create_clock on its pin, both clocks on one time base (the timer relates
# them, as one divider chain does): a create_generated_clock from clk312 would
# find no path from clk312 to the wclk pin inside this block (STA-1062), the
# divider being in the macro. One latency serves both ends of a wclk-to-wclk path
# (the same divider launches and captures); its spread over the corners counts only between the two clocks, as an
# uncertainty: from wclk to clk312 the launch may come 0.106 ns later (setup) or
# 0.068 ns earlier (hold); from clk312 to wclk the capture may come 0.068 ns
# earlier (setup) or 0.106 ns later (hold). The word flops (wclk) to ser_d flops
# (clk312) path is thus timed over half a wclk period, from a wclk edge to the
# next clk312 edge, as the RTL's 64:32 stage needs.
create_clock -name clk312 -period 3.2 [get_ports clk312]
create_clock -name wclk -period 6.4 -waveform {0 3.2} [get_ports wclk]
set_clock_latency -source 0.263 [get_clocks wclk]
set_clock_uncertainty -from [get_clocks wclk] -to [get_clocks clk312] -setup 0.106
set_clock_uncertainty -from [get_clocks wclk] -to [get_clocks clk312] -hold 0.068
set_clock_uncertainty -from [get_clocks clk312] -to [get_clocks wclk] -setup 0.068
set_clock_uncertainty -from [get_clocks clk312] -to [get_clocks wclk] -hold 0.106

# On-chip variation: 5 % on every delay, early and late, cells and nets, clock
# and data paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: every input is driven by a buffer of 4 (the macro's CMOS output stages
# and the host's pins are of that order), every output sees 10 fF: a macro or
# host pin and about 100 um of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets. Port delays count from the clock at the port: qc_tx launches and
# captures on the same clk312 and wclk nets that enter the logic, so the logic's
# own clock tree delay is part of every port path and is not hidden.

# ser_d[31:0] -> qc_tx ser_32to8. The first rank of cmos_ser2 latches closes on
# the FALLING edge of clk312, half a cycle (1.6 ns) after the logic's launch edge
# (docs/architecture.md, spice/ser_32to8.spice). Its clock comes through three
# inverter stages of a cmos_ckbuf (about 0.1 ns, which helps); the budget of
# 0.4 ns before that falling edge holds the latch's setup through its input
# inverter and transmission gate (estimated at about 0.1 ns at ss_hot from the
# cell's sizes, not measured), the spread of the 32 wires to the macro and the
# skew between the two ends of the clk312 net. Hold:
# the latch closes 1.6 ns before the next launch, so a change at the edge (0 ns)
# is allowed.
set ser_d_ports [get_ports {ser_d[*]}]
set_output_delay -clock clk312 -clock_fall -max 0.4 $ser_d_ports
set_output_delay -clock clk312 -clock_fall -min 0.0 $ser_d_ports

# Host side, on wclk: word[63:0] and the register port (reg_we, reg_addr,
# reg_wdata; reg_rdata back) and the status flags. The host's flops launch and
# capture on wclk; 2.0 ns (31 % of the period) each way is its clock-to-output
# plus wire, and 0.5 ns its shortest clock-to-output at the fast end. reg_rdata is
# combinational from reg_addr: 2.0 + 2.0 ns leave it 2.4 ns.
# The training port (tr_valid, tr_cmd, tr_pre, tr_post in; tr_ack, tr_stat_* out) is
# timed as host-side on wclk with the same budgets: tr_valid passes two flops inside,
# so a partner on another clock is safe too.
set host_inputs [get_ports {word[*] reg_we reg_addr[*] reg_wdata[*] tr_valid tr_cmd[*] tr_pre[*] tr_post[*]}]
set_input_delay -clock wclk -max 2.0 $host_inputs
set_input_delay -clock wclk -min 0.5 $host_inputs
set host_outputs [get_ports {reg_rdata[*] ready dcc_tout_i dcc_tout_q cap_tout wr_refused tr_ack tr_stat_pre[*] tr_stat_post[*]}]
set_output_delay -clock wclk -max 2.0 $host_outputs
set_output_delay -clock wclk -min 0.0 $host_outputs

# rst_n is asynchronous: while it is low no clock runs (div_rst = NOT rst_n holds
# the macro's dividers), so it has no clock to be timed against. It reaches only
# the two synchronisers (rtl/qc_logic.sv: rst_w_sync on wclk, rst_312_sync on
# clk312), whose outputs reset the other flops; those paths are timed as usual,
# one clock period each. Its bound: 1.0 ns (a third of a clk312 period) from the
# pin to the synchronisers' reset pins and to the div_rst pin, so that the
# dividers stop and the logic enters reset together; no hold check (the release
# is taken by the synchronisers).
set_max_delay 1.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# The same bound once more on div_rst by name: an output port with no output
# delay is timed by the -from bound above, but check_setup
# -unconstrained_endpoints counts it as unconstrained unless an exception names it
# with -to (docs/failures/flow-div-rst-unconstrained.md). Flow bench, routed and
# extracted: 0.5267 ns of slack at slow, 0.8122 ns at fast, with or without it.
set_max_delay 1.0 -from [get_ports rst_n] -to [get_ports div_rst]

# Macro control pins on wclk: ffe_pre, ffe_post (driver segment switches),
# dcc_i, dcc_q (corrector codes), dcc_swap, dcc_clk (the comparators' clock), en,
# cap_sel, cap_det_en and dcc_det_en (the detectors' bias switches). Every one of
# them is a static CMOS input of qc_tx that settles long before it is used (the
# loop waits DCC_SETTLE cycles after a code, the comparator's swap is stable a
# whole cycle before dcc_clk rises, a detector's first use comes 4 wclk cycles or
# more after its enable rises); 2.0 ns is the wire to the macro and its input
# stage with room. (div_rst comes from rst_n through one gate, with rst_n's bound
# above.)
set macro_outputs [get_ports {ffe_pre[*] ffe_post[*] dcc_i[*] dcc_q[*] dcc_swap dcc_clk en cap_sel cap_det_en dcc_det_en}]
set_output_delay -clock wclk -max 2.0 $macro_outputs
set_output_delay -clock wclk -min 0.0 $macro_outputs

# Macro outputs into the logic, on wclk. dcc_i_dec, dcc_q_dec: the strongarm
# decisions, launched by the rise of dcc_clk (itself at most 2.0 ns after a wclk
# edge, above) and taken as resolved within 2 ns of it (an allowance, not a
# figure measured on the strongarm bench); the loop samples them one wclk
# cycle after that rise (rtl/qc_dcc_loop.sv), but they are timed here as if the
# next wclk edge took them: 4.0 ns. cap_late: the capture detector's static flag,
# taken by two wclk flops in series; the same 4.0 ns. 0.5 ns is their earliest
# change.
set macro_inputs [get_ports {dcc_i_dec dcc_q_dec cap_late}]
set_input_delay -clock wclk -max 4.0 $macro_inputs
set_input_delay -clock wclk -min 0.5 $macro_inputs
