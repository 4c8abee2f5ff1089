# The first clk312 edge after the release takes one of two ck1g edges

**Seen.** With the clocked cml_divrst the CML divider's first edges come at the same time
after every release (0.237 ns at tt, 0.217 ns at ff_cold after div_rst's vdd / 2 crossing in
benches/power_seq_tran.py, both sequences; 0.33 to 0.38 ns in the lane, benches/power_up.py),
but the CMOS chain's first ck625 edge, and with it clk312's, moves by one ck1g period:
power_seq_tran at tt 1.793 ns (vcc first) against 2.606 ns (vdd first), at ff_cold 1.578
against 2.381 ns (ss_hot and ss_cold the same edge in both, 3.743 and 3.755 ns); in the lane
at ss_cold 3.080 ns released at 8.268 ns against 3.916 ns released at 9.468 ns, at ff_cold
1.693 against 2.502 ns (8.268 against 5.468 ns), each release at the same phase of I. Before
this change power_seq_tran gave 2.378 ns in both sequences at ff_cold.

**Cause.** Not traced. The CML side is the same in each pair of runs; the difference lies in
capture's ckswitch (whose enables take cka's first falling edges after the release) and the
cmos_div2 chain, which these runs do not probe.

**Status.** Open. The divider's own start is definite; the word clock's first edge, and so the
latency counted from it, can differ by 0.8 ns between power-ups that differ in supply order or
in the release's distance from the ramp.
