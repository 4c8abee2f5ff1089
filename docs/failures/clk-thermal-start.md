# clk: duty error that came from a self-heating start-up, not from the circuit

**Seen.** A first bench of the clock input path (clk_in, then a first dcc_corr, then a
cml_buf-like pair; tt; 50 % input at the DAC's centre code 32) printed an output duty of
49.37 %. clk_in alone, driven by an exactly 50.00 % input with ideal bias, gave 49.90 %,
and the limiting stage of dcc_corr moved the duty by a further -0.3 % although its input
slopes at the rising and falling crossings were equal (6.59 and 6.57 mV/ps): its rising
and falling delays were 5.2 and 3.6 ps. Tighter tolerances (reltol 1e-5), a 0.25 ps step
and Gear integration all gave the same 49.90 % for clk_in, so it was not numerical.

**Cause.** The kit's HBT model (VBIC) has self-heating on. The thermal time constant of
a small device is several ns (npn13G2v, Nx=1, El=1: rth about 13 kK/W, cth about 0.6 pF,
about 8 ns). The transient started from the operating point with the source at its first
level, so one transistor of every pair started with all of the tail current (hot) and
the other with none (cold). Over the measured cycles (2.4 to 6.4 ns) that imbalance was
still decaying and acted as an input offset of each pair, which moves the crossings.

**Fix.** The benches (clk_in_tran, dcc_corr_tran) now start both input sides at the
common mode, a balanced operating point like that of a clock that has run for a long
time, and begin switching 100 ps later. clk_in alone then gives 50.001 % and dcc_corr at
code 32 gives 50.01 %. Because the differential input is exactly zero for the first
100 ps, the duty is measured from crossings after a set time (`td=`), never by counting
crossings from t = 0.
