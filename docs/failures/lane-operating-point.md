# The whole lane's DC operating point does not converge

Seen: benches/lane.py at tt, transistor lane (every leaf as its schematic netlist).
ngspice 45 stopped before the transient with "Transient op failed, timestep too
small", after dynamic and true gmin stepping and source stepping had each failed
("The temperature limiting function received NaN" on an HBT's self-heating node
during the stepping). Extra gmin and source steps and `pivrel=1e-6` did not help.

Cause: not one block. The clock path alone (bias_gen, clk_in, dcc_corr, clk_tree,
cml_div2, cml2cmos, the three cmos_div2) converged, and so did each half of the data
path with the other half removed; the failure appears only with the CMOS serialiser,
cmos2cml and cml_ser2 together with the rest, about 14,000 equations, many of them
in cross-coupled latches whose balanced state is the only DC solution the stepping
can reach, with several hundred self-heating HBTs.

Fix: the lane starts as the IP does in use, from power-up: every supply ramps from
0 V over 0.5 ns and the transient starts with all nodes at 0 V (`uic`). The bench
releases div_rst only after the bias lines and clocks have settled (2 ns) and compares
bits only after the pipeline has filled.
