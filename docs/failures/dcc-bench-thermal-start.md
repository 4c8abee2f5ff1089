# dcc bench: a hot-and-cold start read the path 0.6 to 1.4 % low; the lane ran 1 % high

**Seen.** In run C (bash .ci/run, commit 9320e37) the duty row gave 0.04 to 0.28 %, but
the lane's carve windows put I and Q 0.75 to 0.93 % above 50 % at every corner. The
clock path with the lane's loads and run C's clocks and codes gives the same windows
(benches/clkpath.py --emf-mv 150: tt, codes 35 / 35, w1 103.57, w3 96.05 ps against the
lane's 103.6 / 96.1).

**Cause.** The kit's HBT model heats each device by its own power (5 to 11 ns). The path
deck of benches/dcc.py before commit 2665fad started from an operating point with the
clocks static and the code on the DAC pins: a static clock puts each pair's whole
current in one device, and a code other than 32 offsets dcc_corr's stage A by 4.2 mV a
code, which at DC switches every stage after it to one side (code 47: 6.0 and 0.0 K in a
carve buffer's two devices). Over the nanoseconds measured, hot and cold halves acted as
offsets; the check of the codes, started the same way, hid the error.

**Measured** on the clock path at tt (benches/clkpath.py's deck, estimated loads,
schematic; the static start as in benches/dcc.py before commit 2665fad):
- 50 % in, code 32: static start 49.07 % at 0.9 ns, 49.79 % at 18.5 ns; clocks grown in
  from their mid level 49.995 to 50.001 %. The old sweep read 49.36 %: codes 35 / 35.
- 45 % in, code 47 at the operating point: 50.05 % at 0.9 ns, 49.63 % at 21.7 ns; code
  32 there and 47 from 70 ps: 49.59 to 49.57 %; the old check read 48.64 %.
- Ruled out: the lane's half amplitude (50.004 against 50.009 %), latches and divider as
  capacitors (+0.02 %).

**Fix (commit 2665fad, benches/clkpath.py).** Clocks grown in from their mid level, code
32 at the operating point, the codes 8 either side of the expected one swept first, 0
and 63 after. Codes found (`signoff sim signoff/quadcarve.toml dcc --corner C`) and the
same codes with the lane's loads (benches/clkpath.py --loads lane, 16 to 24 ns after the
start), I / Q %:

| corner, duty in | codes | dcc | windows, lane loads |
|---|---|---|---|
| tt, 50 | 33 / 33 | 50.30 / 50.32 | 50.32 / 50.34 |
| tt, 45 | 49 / 49 | 50.23 / 50.29 | 50.23 / 50.28 |
| tt, 55 | 16 / 16 | 50.08 / 50.05 | 50.14 / 50.10 |
| ss_hot, 45 | 47 / 48 | 50.22 / 50.72 | 50.18 / 50.74 |
| ff_cold, 45 | 52 / 52 | 50.20 / 50.31 | 50.22 / 50.27 |
| ss_cold, 55 | 18 / 18 | 50.16 / 50.10 | 50.18 / 50.16 |

Status: fixed (the two within 0.06 %).
