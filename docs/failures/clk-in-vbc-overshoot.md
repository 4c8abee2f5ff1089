# clk_in: forward VBC of the input pair overshot 0.4 V at ss_cold

**Seen.** benches/clk_in_tran.py at ss_cold, chain `cmhi` (50 % duty, input common mode
vcc - 0.2 V, the top of the accepted range): `vbc_pair_max_cmhi = 0.432` V, above the
0.4 V that docs/architecture.md allows a switching npn13G2 at ss_cold. The settled value
is only about 0.28 V (base high vcc - 0.044 V, collector low vcc - 0.327 V); the rest was
a transient. A probe of the same chain showed the collector of the on device falling to
1.899 V, 150 mV below its settled low level, and the pair's common emitter moving between
1.309 and 1.414 V at each crossover.

**Cause.** At each crossover the common emitter dips by about 100 mV and then has to
recover. The capacitance on that node is mostly the 20 tail units (collector-base and
collector-substrate junctions of 20 npn13G2v). Recharging it in a few ps pulls an extra
current through the device that has just turned on, so its collector undershoots while
its base is already at the top of the input edge.

**Fix.** A 120 ohm rppd (w 2 um, l 0.657 um) between the pair's common emitter and the
tail's collectors isolates the tail's capacitance (time constant about 120 ohm x 60 fF).
Swept at ss_cold, `cmhi`: 0 ohm 0.432 V, 60 ohm 0.385 V, 120 ohm 0.353 V, 200 ohm 0.329 V.
120 ohm costs 0.12 V of the tail's VCE (still about 0.9 V at ss_cold with the lowest
input common mode) and makes the output edges faster (31.6 to 28.5 ps, 10-90 % of
+-200 mV in the probe).
