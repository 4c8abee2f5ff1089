# bias_sw: the first switch's turn-on took the running cells' current

**Seen.** The first bias_sw (a 20 um lv PMOS pass with a 4 um lv NMOS pass beside it,
an inverter of 2 / 0.13 um and 1 / 0.13 um, a 30 x 30 um MIM on the switched line, like
bias_gen's line decoupling) turned a carve_mux4 (strapped as pre) on in 8.5 ns at tt,
but the same cells straight on the line, standing for the main carve_mux4 and the
driver that stay on, lost up to 28.4 % of their current and the line fell 46.8 mV
(benches/bias_sw_tran.py --load carve, tt, schematic netlists; the bench's first form
ran a transient from the en-low operating point, en rising at 2 ns).

**Cause.** Both passes open at once (the NMOS at full drive, its source at 0 V), and the
switched line's MIM and the cells' tails take their charge faster than bias_gen's loop
(crossover 88 to 154 MHz) gives it back. This comes at a pre or post code change from 0
while the lane runs.

**Attempts (carve, tt, same bench; cells left on: their largest deviation, line: its
largest drop).**

| switch | turn-on | cells left on | line |
|---|---|---|---|
| 20 um PMOS + 4 um NMOS, fast inverter, MIM 30 x 30 um | 8.5 ns | 28.4 % | 46.8 mV |
| the same, MIM 10 x 10 um | 4.5 ns | 13.4 % | 23.1 mV |
| the same, no MIM | 4.1 ns | 9.2 % | 15.8 mV |
| 20 um PMOS, no NMOS, pull-down 0.15 / 4 um, MIM 30 x 30 um | 14.5 ns | 6.0 % | 8.3 mV |
| the same, MIM 10 x 10 um | 11.4 ns | 2.7 % | 3.7 mV |
| the same, pull-down 0.15 / 8 um, MIM 10 x 10 um | 19.3 ns | 1.4 % | 1.7 mV |

The NMOS pass gave nothing on (0.441 mV of drop with and without it): it is gone.
Without a MIM the cells' own capacitance still took 9 %: the rate matters, so the
inverter's pull-down is weak and enb falls over several ns.

**Fix (in the tree).** The 120 um pass (docs/failures/bias-sw-pass-size.md), a 0.15 / 2 um
pull-down, a 0.6 / 1 um pull-up, the 10 x 10 um MIM. Final bench (power-up, en falling
at 60 ns, rising at 100 ns), carve, tt / ss_hot / ss_cold / ff_cold: turn-on 15.7 / 26.2 /
18.4 / 12.0 ns, cells left on 1.69 / 0.88 / 1.47 / 2.30 %, line 2.32 / 1.37 / 2.14 /
2.87 mV (the other loads: cells/bias_sw.sch). At turn-off a 2 / 0.13 um pull-up (60 um
pass) coupled enb's rise through the pass's gate into the line, 3.8 mV and 2.1 % at tt;
the 0.6 / 1 um one gives 1.0 mV and 0.7 %.
