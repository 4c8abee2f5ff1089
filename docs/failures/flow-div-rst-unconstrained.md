# flow: div_rst counted as an unconstrained endpoint

## What was seen
The flow bench (benches/flow.py, stock OpenROAD flow on ihp-sg13g2, routed block
timed on OpenRCX's extraction, RTL at fce2edd, 2 threads) printed
`unconstrained_endpoints = 1` and exited non-zero: `check_setup -verbose
-unconstrained_endpoints` in the final-report step (reports/.../6_qc_checks.rpt)
listed one endpoint, the output port div_rst. Every other figure of that run met its
row (0 route and antenna violations, 5 % derate on cells and nets, setup and hold
slack 0.2335 / 0.1393 ns at slow and 0.8 / 0.1207 ns at fast).

## Cause
div_rst is the asynchronous inverse of rst_n (one gate). flow/qc_logic.sdc bounds it
only with `set_max_delay 1.0 -from [get_ports rst_n]`, and the port has no output
delay. The timer does time the path with that bound: on the run's 6_final.odb with
its SPEF, `report_checks -to [get_ports div_rst]` gave 0.4733 ns of arrival against
1.0 ns (0.5267 ns of slack) at slow and 0.8122 ns of slack at fast, in the path group
"path delay". check_setup, though, counts an output port as constrained only when it
has an output delay or an exception that names it with -to.

## Fix
flow/qc_logic.sdc names the port once more with the same bound:
`set_max_delay 1.0 -from [get_ports rst_n] -to [get_ports div_rst]`. On the same
6_final.odb and SPEF the check then lists no endpoint, and the div_rst path keeps the
same arrival, required time and slack (0.5267 ns at slow). A tiny test block (one
flop, one inverter from rst_n to an output port) showed the same: one unconstrained
endpoint with the -from bound alone, none with -to, the same slack either way.

The whole flow then ran again on the changed SDC (`signoff sim signoff/quadcarve.toml
flow --corner tt --samples 0`, 2 threads, 1,751.7 CPU s, 18.6 minutes of wall time):
`unconstrained_endpoints = 0`, and every other figure the same as before (route and
antenna violations 0, derate 5 % on cells and on nets, setup and hold slack 0.2335 and
0.1393 ns at slow, 0.8 and 0.1207 ns at fast; div_rst 0.5267 ns of slack at slow,
0.8122 ns at fast).
