# bias_sw: a switch that is on from reset opened 4 to 6 ns late at power-up

**Seen.** The lane deck at tt (scratch run of benches/power_up.py's deck with bias_sw's
nodes saved, post code 5 so xswpost is on from the start): vb_post stayed at 0.34 to 0.37 V
from 0.5 to 4 ns while vb_drv rose to 0.75 to 0.79 V, and reached its line 4 to 5 ns later;
carve_mux4's vblpost behind it settled at 9.2 ns. enb, which should stay at 0 V with en
high, sat at 0.37 to 0.54 V over those ns.

**Cause.** The supply ramp couples into enb through the gate of the 120 um pass MP (its
gate to nwell and to source capacitance, the nwell on vdd, the source on the rising line),
and the inverter's pull-down MIN (0.15 / 2 um, weak on purpose: docs/failures/
bias-sw-turn-on-inrush.md) takes several ns to empty it. With its gate at 0.4 to 0.5 V and its
source at 0.75 V, MP stays off.

**Fix.** A power-on pulse: CP (cap_cmim 4 x 4 um) from vdd to a node por, which MRP (lv NMOS
0.15 / 10 um, gate on vdd) empties to vss; por drives MIN2 (lv NMOS 1 / 0.13 um) from enb to
vss. The ramp lifts por to about 1.2 V and it decays over some tens of ns (1.26 V at 0.5 ns,
0.96 V at 4 ns, tt), holding enb at 0 through the power-up; after it the enable works through
MIN and MIP as before. The same run: vb_post 0.71 V at 1.75 ns with vbm at 0.74 V, and the
line in the lane settles with vb_drv (figures in cells/bias_sw.sch).

**Status.** While por is high (the first tens of ns) an enable held low cannot turn the
switch off (MIN2 overrides MIP): its tails run biased for that time after power-up. Not rerun:
benches/bias_sw_tran.py's turn-on, turn-off and inrush figures with this cell.

**Seen next.** With MIN2 alone the pulse held every switch on, whatever its en, for the
pulse's first 13 ns: in the lane at tt (python3 benches/lane.py --corner tt --codes
0,5,33,33 --cap-sel 0, div_rst released at 4.268 ns) vcc and the termination drew 86 to 91
mA from 6 to 12 ns and 76.4 mA from 16 ns on (the pre carve_mux4 at code 0, the capture
detector and the duty detector's limiters on, about 10 mA), and the energy over the
compared bits read 20.25 pJ/bit against 19.46 with the release at 7.868 ns, whose compared
bits came after it.

**Fix.** MIN3 (lv NMOS 1 / 0.13 um, gate en) in series with MIN2: the pulse pulls enb low
only where en is high, so it helps an enabled switch on at the ramp and leaves a disabled
one off from the start.
