# cml_ser2 and cml_div2: supply currents quoted in their headers were off by more than 5 %

**Seen.** Fresh runs of the benches on the present schematic netlists (tails on the
bench's 50 uA bias stand-in, benches/cmlbench.py):
- spice/cml_ser2.spice quoted 1.6 mA from vcc; benches/cml_ser2_tran.py (run as a copy
  that reads the selector tail's VCE as v(c) alone, see below) gives 2.00 mA at tt,
  1.96 mA at ss_cold, 2.03 mA at ff_cold: 25 % above the quoted figure.
- spice/cml_div2.spice quoted 4.9 mA (two latches 0.8 mA, cml_buf 4.1 mA);
  benches/cml_div2_tran.py gives 3.34 mA at tt, 3.31 mA at ss_cold, 3.36 mA at
  ff_cold: 32 % below it.

**Cause.** Both figures were older than the cells they describe. cml_latch and
cml_mux2 moved their tails onto a local bias line (QR, MP1 MP2, QD), which adds
0.1 mA a cell: 0.5 mA each (cells/cml_latch.sch), so four cells draw 2.0 mA. cml_buf
was cut from 4.1 mA to 2.3 mA (0.8 mA pair, 0.75 mA followers) when the clock path
went to half its current. The circuits draw what their own headers' sizing gives;
only the level headers were stale.

**Fix or status.** The headers of spice/cml_ser2.spice and spice/cml_div2.spice now
quote the measured currents and name the runs. Nothing was redesigned. Other figures
moved too, by less: the divider's clock-to-output delay is 41.8 / 48.4 / 33.1 ps
(tt / ss_cold / ff_cold) against the 38.5 / 45.6 / 30.4 ps quoted before, the
serialiser's output delay 13.4 / 15.0 / 11.0 ps against 12.6 / 14.2 / 10.2 ps.

**Bench.** benches/cml_ser2_tran.py as committed stops at every corner with ngspice's
"no such vector 0": the selector tail's emitter is ground, and the bench writes
`v(x1.xmux.ec) - v(0)`. Its figures above come from a copy that writes `v(x1.xmux.ec)`
for that one device and changes nothing else.
