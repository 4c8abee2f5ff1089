# carve_mux4 layout: the drawn clock nets loaded Q more than I

Seen: a scratch run of benches/carve_mux4_tran.py at tt with its three carve_mux4
replaced by the extracted cell (signoff's extraction of layout/carve_mux4.py, Magic,
capacitance only; a copy of the bench under build/, see layout/carve_mux4.py) gave
0 errors of 255 and a 638.1 mV, 0.98 UI eye, but carved windows of 101.4 / 97.9 / 101.8 /
98.9 ps (window_unequal_ps 3.87) and an I-to-Q skew at the carve clock pins of +1.27 /
+1.39 ps (rise / fall). The same bench copy on the schematic: 99.80 to 100.5 ps (0.67 ps
apart), skew -0.09 ps.

Cause: the clock inputs were drawn with equal pin-to-gate branch lengths (71.015 um each),
but cqp feeds the two outermost gate inputs, 98.5 um apart, while cin, cqn and cip feed
neighbouring inputs 9.5 um apart: cqp's net had more wire, and its track ran 1.5 um from
cqn's stem track. Extracted per cell: cip 12.2, cin 11.8, cqp 16.5, cqn 12.5 fF, cqp-cqn
2.8 fF. Counting a pair's p-n coupling twice (its sides swing opposite), the Q pair's mean
load was 17.3 fF against the I pair's 12.0 fF; with three cells on the carve clocks the
Q clocks arrived about 1.3 ps late, so the windows opened by Q crossings were long and
those closed by them short.

Attempts (each extracted with `signoff run signoff/carve.toml --only lvs,pex`):
1. Dead-end Metal4 stubs (0.6 um, 47.5 um long) on cin, cqn and cip, making the four nets'
   wire lengths equal: cip 15.9, cin 12.5, cqp 16.6, cqn 18.8 fF; the cip and cqn stubs ran
   side by side and coupled 4.4 fF. Q mean 21.1, I mean 14.2 fF: worse.
2. The vref track moved between cqn's stem track and cqp's track (vref is held by CREF),
   stubs on cin and cip only: cqp-cqn 0.25 fF; Q mean 15.1, I 12.0 fF (thin stubs add
   about 0.015 fF/um).
3. The stubs widened into plates under the clock pins (Metal4 4.4 um, length set on the
   extraction: 56 um gave I 16.6 / Q 15.4 fF, 41 um 14.9 / 15.3, 45 um 15.22 / 15.32).

Kept: attempt 3 at 45 um. The same scratch run on that extraction: windows 99.62 / 99.84
/ 100.2 / 100.4 ps (0.76 ps apart), skew -0.13 / +0.02 ps, 0 errors, 639.5 mV, 0.96 UI;
1452 CPU s. Open: each pair's two sides still differ (cqp 17.65 against cqn 12.49 fF,
cip 15.57 against cin 14.86 fF); other corners not run.
