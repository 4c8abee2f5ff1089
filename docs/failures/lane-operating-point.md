# The whole lane's DC operating point does not converge, also with the divider held

**Seen.** The lane deck (benches/lane.py before commit 86e6311, tt, schematic netlists
with the extracted driver and pads, ngspice 45) with the supplies at their values,
div_rst high, cap_sel static, KLU and the model's bias hint (`.nodeset` 0.8 V on vb_clk,
vb_dat, vb_drv): the first Newton iteration returns NaN ("The temperature limiting
function received NaN"); dynamic and true gmin stepping, source stepping and the
transient operating point then fail, the last at bias_gen's reference QR.

**Attempts** (whole lane, CPU s of the ngspice run):

| change | result |
|---|---|
| I and Q on their high plateaus at t = 0; no hint; no XSPICE word generator | the same, 63 to 95 s |
| Sparse 1.3 | still in gmin stepping after 12 minutes |
| `rshunt=1e9`; `itl2=100 gminfactor=3`; spice3 gmin, 40 steps | failed, 70 to 142 s |
| `itl2=500` | 11,721 iterations, 377 s, failed at QR |
| source stepping alone; `optran` alone (10 and 5 ps), also with RC-ramped supplies | "singular matrix", then "timestep too small" at the first steps |
| one source scaling every source, swept 0 to 100 % in 2 % steps | converged to 40 %, failed at 42 % (QR), 78 s |
| `.ic` on bias_gen's nodes from its own operating point, supplies up at t = 0, `uic` | "timestep too small" at the first point (QR); internal device nodes take no `.ic` |

Block by block (bias_gen plus one block, static inputs): all converge after gmin
stepping but capture, which needs `itl2=500`; a `.nodeset` of every node from capture's
own solution still fails the first iteration.

**Cause.** The first iteration returns NaN from the HBTs' self-heating start (VBIC
starts every junction at its critical voltage whatever the node voltages), so ngspice
falls back to continuation, which then has to cross the folds of bias_gen's start-up and
of some 50 held latches.

**Fix.** None for the DC point. The lane (commit 86e6311) starts from power-up: supplies
ramp over 0.5 ns with all nodes at 0 V (`uic`), the clocks run, div_rst is high and
cap_sel at its phase from the start; div_rst is released at 7.868 ns, after the bias
lines have settled within 2 % (`benches/lane.py --power-up`: 6.0 ns tt, 6.5 ns ff_cold,
7.4 to 7.5 ns ss_hot and ss_cold), 100 ps after a rising crossing of I. Released at 2.0
ns (vb 0.54 V at tt) the divider started at 6.1 ns with a 5.5 ns first period.

**Status.** Open: the lane pays the bias settling (docs/failures/lane-cost.md). At
ss_hot and ss_cold the divider stands balanced (dvp = dvn within 1 mV) for 2 to 2.5 ns
after the release, and the first clk312 edge comes 4.3 and 4.8 ns after it (1.2 ns tt,
0.9 ns ff_cold): cml_div2r's start at the slow corners, not traced further.
