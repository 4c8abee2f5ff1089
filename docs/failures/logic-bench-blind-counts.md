# The logic bench did not count its waits

Seen: three planted bugs, each a patch applied to a throw-away copy, passed all
143 checks of tb/qc_logic_tb.sv with 0 failures (`python3 benches/logic.py`,
Icarus 13):

- steps: the DCC_STEPS time-out branch removed from rtl/qc_dcc_chan.sv;
- bias: Q_OFF loading 1 instead of BIAS_WAIT into the sequencer's count;
- settle: rtl/qc_dcc_loop.sv loading 1 instead of DCC_SETTLE.

benches/logic.py also passed a main bench printing `DONE checks=0 failures=0`.

Cause: the bench checked results (codes, flags, the phase kept), never durations.
Both out-of-range cases end at the end stop, so the step time-out never ran. The
model's 20 ns filter settles within a pair's 10 cycles, so one settle cycle
still converges.

Checks added (202 now), in wclk cycles against the register written:

- bias: en's rise to the capture step = BIAS_WAIT (1024 in the dcc cases, 37, 1);
- settle: start to the first dcc_clk rise DCC_SETTLE + 3, 5 within a pair,
  DCC_SETTLE + 6 between pairs, DCC_DEC = rises (at 32, 7, 200);
- steps: DCC_STEPS 5 and 9, both directions: codes exactly that many steps from
  32 after steps + 1 pairs, flagged, FAILED;
- end stop: 8 pairs at code 63 (reset), 3 at code 0 (written);
- capture: every wait (S + 3 after a phase change, S between reads) and each
  read's distance from the last change of cap_sel.

benches/logic.py now fails on no CHECK line, `checks=0`, a missing, garbled or
repeated DONE line, more failures than checks, and a reset test whose DONE line
disagrees with its figures (tests/test_logic.py).

The planted copies now give:

| copy | failures | failed checks |
|---|---|---|
| steps | 6 of 202 | steps_5_*, steps_9_*: codes 46/18, 32 decisions, READY |
| bias | 8 of 202 | *_bias_wait: 1 cycle, want 1024 (dcc cases) or 37 |
| settle | 9 of 202 | *_settle: 7 cycles between pairs, want 38, 13 or 206 |
| logic_no_unswap | 70 of 202 | the duty cases (60 of 143 before) |

The three stay out of tests/faults/.

Found while adding the counts:

- The model's filter kept the old table's duty until the code first moved, so
  the first pair of a case could be decided on it (range_low took 41 pairs,
  not 39). set_duty now settles it on the new table, as the bias wait (over 300
  time constants) does in the circuit.
- A capture-model wait loop hung at one time step when its delay rounded to
  0 ps. It now keeps half a picosecond of slack.

Not shown by simulation: with the old combinational cap_sel, Icarus showed no
glitch when CAP_AUTO and CAP_MAN changed together (cap_sel_no_glitch passes on
the old RTL). tests/test_logic.py checks the structure instead: after Yosys
(read_slang, proc, opt), cap_sel is the Q of one $adff clocked by wclk.
