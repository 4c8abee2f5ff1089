# model: the carve windows' timing error was not in the model's jitter

**Seen.** The lane's carve windows came out 95.9 to 104.2 ps in run C (README, lane
table: window1 / window3), one UI being 100 ps, while the model's block runs
(benches/pulse_blocks.py) clock the three carve_mux4 from ideal 50 % quadrature
sources through the clock tree's two ranks of cml_buf. The model's only jitter was
the specification's 1 ps rms random jitter: the windows' deterministic error, which
the far end sees as transitions off their places, was in no figure of the model.

**Fix.** The model bench runs the clock path of its own corner (benches/model.py,
carve_windows): benches/dcc.py's duty flow from the bench clocks at the lane's input
duty (50 % at tt, 45 % at ss_hot and ff_cold, 55 % at ss_cold), the corrector path
with the carve pins' real loads, the detector and the logic's loop in Icarus
(find_codes), then the path at the codes found (the duty bench's 'after' run), whose
carve clock pins give w0..w3 as benches/lane.py defines them. model/jitter.py maps them
to dual-Dirac DJ: the window openings b_k = w_0 + .. + w_(k-1) against a grid of one
mean UI (w_0 + .. + w_3) / 4, the mean error taken out (the far end's best phase),
e_k = b_k - k UI - mean; DJ = max e_k - min e_k, the two Diracs at -DJ/2 and +DJ/2
with 1/2 each, convolved with the random jitter (model/eye.py, jitter_kernel). The
codes are still chosen without the DJ (the lane chooses before its duty flow runs);
every eye the bench prints includes it, and it prints the eye at 1e-12 without it
too (eye_height_1e12_no_dj_mv).

**Measured** (signoff sim, model bench, one run a corner, the model bench's cell list
with the clock path's cells; benches/model.py has every figure), windows w0..w3, DJ,
duty codes I/Q, eye at 1e-12 over 14 dB with (without) the DJ, width:

| corner | windows ps | DJ ps | codes | eye mVppd | width UI |
|---|---|---|---|---|---|
| tt | 100.2 / 101.0 / 100.3 / 98.5 | 1.50 | 33 / 33 | 154.7 (155.3) | 0.66 (0.68) |
| ss_hot | 99.3 / 101.6 / 101.3 / 97.8 | 2.91 | 47 / 48 | 155.0 (155.3) | 0.64 (0.66) |
| ss_cold | 100.3 / 100.3 / 100.1 / 99.3 | 0.74 | 18 / 18 | 160.8 (160.9) | 0.67 (0.68) |
| ff_cold | 99.7 / 101.0 / 100.2 / 99.0 | 1.25 | 52 / 52 | 149.2 (149.6) | 0.67 (0.68) |

The windows lie within 2.3 ps of 100 ps, nearer than run C's lane (whose duty flow
started its pairs unbalanced: docs/failures/dcc-bench-thermal-start.md). The DJ costs
0.1 to 0.6 mV of height and 0.01 to 0.02 UI of width. At tt the windows and codes are
those of the duty bench at a 50 % input (benches/dcc.py --corner tt --duty-in 50:
100.22 / 100.99 / 100.30 / 98.50 ps, codes 33 / 33).

**Cost.** The clock path adds 68.5 to 108.6 CPU s a corner (clock_cpu_s: ngspice and
Icarus; the duty bench alone at tt took 68 CPU s), so the bench takes 130 to 175 CPU s
where it took 53 to 67 (run C) on a machine loaded 13 to 16 on 8 cores. Its cells (clk_in, dcc_corr,
dcc_lim, dcc_lpf, strongarm) must be in the model bench's cell list in
signoff/quadcarve.toml.

**What it leaves out.** Each window's width also changes its symbol's own pulse; the
model keeps the block runs' one response per tap. The four errors are put at the two
extremes (dual-Dirac), more than the windows do unless they form two pairs. The lane
runs its clock path with its own retime latches and divider as loads; the model's
run, like the duty bench, with estimated capacitors there (0.01 to 0.02 % of duty
apart, benches/dcc.py).
