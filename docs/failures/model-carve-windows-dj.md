# model: the carve windows' timing error was not in the model's jitter

**Seen.** The lane's carve windows came out 95.9 to 104.2 ps in run C (README, lane
table), one UI being 100 ps, while the model's block runs clock the carve_mux4 from
ideal 50 % quadrature sources through the tree's two ranks of cml_buf. The model's
only jitter was the specification's 1 ps rms random jitter.

**Fix.** The model bench runs its corner's clock path (benches/model.py, carve_windows):
benches/dcc.py's duty flow from the bench clocks at the lane's input duty (50 % at tt,
45 % at ss_hot and ff_cold, 55 % at ss_cold), the logic's loop in Icarus included, then
the path at the codes found, whose carve clock pins give w0..w3 as benches/lane.py
defines them. model/jitter.py maps them to dual-Dirac DJ: openings b_k = w_0 + .. +
w_(k-1), errors e_k = b_k - k UI against one mean UI (w_0 + .. + w_3) / 4, mean taken
out; DJ = max e_k - min e_k, Diracs at -DJ/2 and +DJ/2, 1/2 each, convolved with the
random jitter (model/eye.py, jitter_kernel). Codes are still chosen without the DJ
(the lane chooses before its duty flow); every printed eye includes it.

**Measured** (signoff sim, model bench, one run a corner): windows w0..w3, DJ, duty
codes, eye at 1e-12 over 14 dB with (without) the DJ, width:

| corner | windows ps | DJ ps | codes | eye mVppd | width UI |
|---|---|---|---|---|---|
| tt | 100.2 / 101.0 / 100.3 / 98.5 | 1.50 | 33 / 33 | 154.7 (155.3) | 0.66 (0.68) |
| ss_hot | 99.3 / 101.6 / 101.3 / 97.8 | 2.91 | 47 / 48 | 155.0 (155.3) | 0.64 (0.66) |
| ss_cold | 100.3 / 100.3 / 100.1 / 99.3 | 0.74 | 18 / 18 | 160.8 (160.9) | 0.67 (0.68) |
| ff_cold | 99.7 / 101.0 / 100.2 / 99.0 | 1.25 | 52 / 52 | 149.2 (149.6) | 0.67 (0.68) |

The DJ costs 0.1 to 0.6 mV of height and 0.01 to 0.02 UI of width. At tt the windows
equal those of benches/dcc.py --corner tt --duty-in 50 (100.22 / 100.99 / 100.30 /
98.50 ps, codes 33 / 33).

**Cost.** 68.5 to 108.6 CPU s a corner more (clock_cpu_s), the bench 130 to 175 CPU s
where it took 53 to 67 (run C); machine loaded 13 to 16 on 8 cores. The model bench's
cell list in signoff/quadcarve.toml must hold clk_in, dcc_corr, dcc_lim, dcc_lpf and
strongarm.

**Left out.** A window's width also changes its own symbol's pulse; the four errors are
put at two extremes, more than the windows do unless they form two pairs; the path
carries estimated capacitors where the lane has its retime latches and divider.
