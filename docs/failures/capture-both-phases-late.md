# At ss_cold cap_late read 1 with both capture phases (the sequencer's time-out)

## What was seen
`signoff sim signoff/quadcarve.toml lane --corner ss_cold --samples 0` (benches/lane.py,
qc_tx with the capture level, schematic netlists, 5 ps largest step): cap_late read 1
1.0 ns after the second clk312 edge (cap_sel 0), the lane set cap_sel to 1, and cap_late
read 1 again at the third edge (16.89 ns). The compare was still clean: 0 errors in 128
bits, 207.8 mVppd, 0.859 UI. With the default CAP_CFG (two tries) the logic's sequencer
would end such a bring-up with CAP_TOUT and FAILED. capture_tran at ss_cold with vdd 5 %
low (first bench version) saw the same boundary: the streams changed 150-180 ps after
the capture edge, and cap_late read 1, 0, 1 between 5 and 18 ns.

## Cause
At ss_cold the streams change close to 200 ps from the capture edge, the detector's
boundary, for cap_sel 0, and so about 200 ps from it on the other side for cap_sel 1: both
phases sit at the boundary, and a binary early/late reading can be 1 on both. Both phases
are safe there (about 150 ps of hold with one, about 130 ps of setup with the other, in
capture_tran), so the time-out is a false alarm; the lane's second read also came only
about 5 ns after the change, before the CMOS timing had settled.

## The second reads came within the detector's latency
capture_tran (`python3 benches/capture_tran.py --corner C --vdd-scale 1.0`, schedule
short, --cap-sel auto, schematic) at ss_cold and ss_hot with vdd at its value: cap_late
read 1 at 10.5 ns, cap_sel rose at 10.58 ns, and cap_late still read 1 at the check
(12.9 ns); it fell to 0 only at 14.21 ns (ss_cold) and 12.91 ns (ss_hot), 3.64 and
2.34 ns after cap_sel moved, and stayed 0 to the end (18.5 ns). With cap_sel 1 the
margins are wide: 331.2 / 359.0 ps (ss_cold) and 350.1 / 348.5 ps (ss_hot) of setup /
hold. The detector's answer passes the replica's serialiser, two CML flip-flops,
cml2cmos and a CMOS flip-flop on the moved clocks, so it lags a flip by a few clk312
periods. The lane's second read at ss_cold came 3.6 ns after its flip (the third clk312
edge, 16.89 ns), as long as this latency: its "late on both phases" may be the same
lag, not the boundary. The sequencer waits CAP_CFG[11:0] + 2 wclk cycles (66 at the
reset value, 422 ns) after a flip before it reads, far beyond the lag. The bench now
also prints cap_late_end (the last time point) and cap_late_settle_ns.
The boundary itself is real at ss_cold with vdd 5 % low: with cap_sel held at 0 the
first bench version saw cap_late read 1, 0, 1 between 5 and 18 ns.

## Fix (rtl/qc_logic.sv, the capture step)
The sequencer takes several reads per phase and keeps the phase with fewer late reads:
- CAP_CFG[15:12] is now the number of reads of cap_late per phase, N (1..15, reset 8;
  it was the number of settings tried, reset 2), and CAP_CFG[11:0] the wait before
  each read (1..4095 wclk cycles, reset 64; after a change of cap_sel two cycles more,
  for cap_late's two flops). A write with either field 0 is refused and flags
  WR_REFUSED; nothing is clamped.
- The first phase (CTRL.CAP_MAN) is read N times; with no late read it is kept and
  the other phase is not read. Otherwise the other phase is read N times and the one
  with fewer late reads is kept; a tie keeps the first phase (one more wait after
  going back to it).
- Late reads on both phases set STATUS[11] CAP_BOTH; every one of the 2N reads late
  sets STATUS[5] CAP_TOUT (and the cap_tout pin) as well. Both are flags: the
  bring-up goes on to the duty calibration and ends READY unless a duty loop timed
  out (FAILED now means a duty time-out only). The late reads per phase are readable
  in CAP_CNT (0x14, read-only).
- Every wait is a count: the step takes N (S + 1) + 2 wclk cycles per phase read, and
  S + 2 more to go back (S = CAP_CFG[11:0]): at most 2 N (S + 1) + S + 6, 1,110 cycles
  (7.1 us) at the reset values, against 130 before.

Run: `make logic` and `signoff sim signoff/quadcarve.toml logic` (benches/logic.py,
tb/qc_logic_tb.sv and tb/qc_reset_tb.sv in Icarus 13): 143 checks, 0 failures,
calib_timeout_flagged 1, 0 unknown output bits in 321 reset scans. The bench's model
gives the k-th read of each phase bit k of a pattern, so each case has a known count
of late reads. Capture cases (each checks READY, cap_sel, CAP_BOTH / CAP_TOUT, CAP_CNT
and the reads taken per phase):
- phase 0 fewer (2 late of 8 against 6) and phase 1 fewer (6 against 2), each with
  phase 0 tried first and with phase 1 tried first: the fewer-late phase kept, CAP_BOTH
  set; with the comparison reversed in the RTL (a mutation run once, not committed) all four
  fail, and so does the one-clean case below;
- a tie (3 against 3), both orders: the first phase kept (with `<=` in place of `<`
  the tie and all-late cases fail);
- never late (phase 0, and phase 1 first with CAP_MAN): kept after 8 reads, the other
  phase (all late in the pattern) never read, no flag;
- one clean phase (phase 0 late once, phase 1 never): phase 1 kept, no flag;
- all late (16 of 16), both orders: the first phase kept, CAP_BOTH and CAP_TOUT set
  (and the pin), READY, not FAILED;
- CAP_CFG = 3 reads, 16 cycles: 3 reads per phase and the answer of the first three
  pattern bits (eight reads would give the other phase), 106 cycles in the step; the
  reset values' step going back to the first phase: 1,110 cycles, as written above;
- CAP_AUTO off: cap_sel follows CAP_MAN, no read; CAP_CFG writes of 0 reads or 0
  cycles and a write to CAP_CNT refused and flagged.
Yosys (read_slang rtl/*.sv; synth -top qc_logic): 3,111 generic cells, 540 flip-flops
(514 before), no latch, check: 0 problems; verilator --lint-only -Wall: no warning.
Flow: `signoff sim signoff/quadcarve.toml flow` (flow/run.sh, the stock OpenROAD flow on
ihp-sg13g2, 2 threads) on this RTL: route_violations 0, antenna_violations 0, derate_pct
5, setup_slack_slow_ns +0.2335, hold_slack_slow_ns +0.1393, setup_slack_fast_ns +0.800,
hold_slack_fast_ns +0.1207 (the seven flow rows met); 4,304 cells and 68,866 um2 (4,066
and 65,582 in run 4 of docs/failures/flow-timing.md); 3,160 CPU s, 33 minutes.

## Status
The verdict is fixed in the logic. Not run: the bring-up on the transistor circuit with
N reads per phase (benches/lane.py still emulates the one-read step: one read at
cap_sel 0, a flip when it reads 1, a second read); capture_tran's --cap-sel auto
emulates the same one-read step. How many of eight reads come out late at ss_cold on
each phase is not measured.
