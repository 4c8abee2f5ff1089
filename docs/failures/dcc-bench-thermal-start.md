# dcc bench: a hot-and-cold start read the path 0.6 to 1.4 % low; the lane ran 1 % high

Seen: in run C the duty row gave 0.04 to 0.28 %; the lane's carve windows put I and Q
0.75 to 0.93 % above 50 % at every corner, with the codes the duty flow found for it.
The clock path with the lane's loads and run C's clocks and codes gives the same
windows (benches/clkpath.py --emf-mv 150: tt 35 / 35, w1 103.57, w3 96.05 ps against
103.6 / 96.1; ss_hot 34 / 34, 102.89 / 96.81 against 102.9 / 96.9).

Cause: the kit's HBT model heats each device by its own power (5 to 11 ns seen). The
path deck of benches/dcc.py started from an operating point with the clocks static and
the code on the DAC pins: a static clock puts each pair's whole current in one device,
and a code other than 32 offsets dcc_corr's stage A by 4.2 mV a code, which at DC
switches every stage after it to one side (code 47: 6.0 and 0.0 K in a carve buffer's
two devices). Over the nanoseconds measured, hot and cold halves acted as offsets; the
check of the codes started the same way and read the error back as a small duty_error.
The lane starts cold; every pair warms as it switches.

Measured (benches/clkpath.py by hand, schematic, tt, estimated loads):
- 50 % in, code 32: static start 49.07 % at 0.9 ns, 49.79 % at 18.5 ns; clocks grown
  in from their mid level 49.995 to 50.001 %. The old sweep read 49.36 %: codes 35 / 35.
- 45 % in, code 47 on the pins at the operating point: 50.05 % at 0.9 ns, 49.63 % at
  21.7 ns; with code 32 there and code 47 from 70 ps: 49.59 to 49.57 %; the old start
  48.64 % in the old check's window.
- after code 63, code 48 (45 % in) read 0.37 % above its value after code 32.

Ruled out: the lane's half amplitude (50.004 against 50.009 %); latches and divider for
capacitors (+0.02 %); skew ((w0 + w1) holds none); the detector's zero (50.13 to 50.32 %
read as 50 % at 45 % in, 49.83 to 50.01 % at 55 %).

Fix (benches/clkpath.py, used by benches/dcc.py): clocks grown in from their mid level,
code 32 at the operating point, the codes 8 either side of the expected one swept
first, 0 and 63 after. Codes found (signoff sim, dcc) against the same codes with the
lane's loads (benches/clkpath.py, 16 to 24 ns after the start), I / Q %:

| corner, duty in | codes | dcc | windows, lane loads |
|---|---|---|---|
| tt, 50 | 33 / 33 | 50.30 / 50.32 | 50.32 / 50.34 |
| tt, 45 | 49 / 49 | 50.23 / 50.29 | 50.23 / 50.28 |
| tt, 55 | 16 / 16 | 50.08 / 50.05 | 50.14 / 50.10 |
| ss_hot, 45 | 47 / 48 | 50.22 / 50.72 | 50.18 / 50.74 |
| ff_cold, 45 | 52 / 52 | 50.20 / 50.31 | 50.22 / 50.27 |
| ss_cold, 55 | 18 / 18 | 50.16 / 50.10 | 50.18 / 50.16 |

Status: fixed (within 0.06 %).
