# At ss_cold cap_late read 1 with both capture phases (the sequencer's time-out)

## What was seen
`signoff sim signoff/quadcarve.toml lane --corner ss_cold --samples 0` (benches/lane.py,
qc_tx with the capture level, schematic netlists, 5 ps largest step): cap_late read 1
1.0 ns after the second clk312 edge (cap_sel 0), the lane set cap_sel to 1, and cap_late
read 1 again at the third edge (16.89 ns). The compare was clean: 0 errors in 128 bits,
207.8 mVppd, 0.859 UI. With the CAP_CFG of that time (two tries) the sequencer would
have ended such a bring-up with CAP_TOUT and FAILED.

## Cause
At ss_cold the streams change close to 200 ps from the capture edge, the detector's
boundary: capture_tran of commit 1d9689c (pulse I clock) at ss_cold, vdd 5 % low,
cap_sel held at 0, schematic, saw the streams change 150-180 ps after the edge and
cap_late read 1, 0, 1 between 5 and 18 ns. A binary early/late reading can then be 1
on both phases while both are safe.

The lane's second read also fell within the detector's latency. capture_tran (`python3
benches/capture_tran.py --corner C --vdd-scale 1.0`, schedule short, --cap-sel auto,
schematic) at ss_cold and ss_hot: cap_late read 1 at 10.5 ns, cap_sel rose at 10.58 ns,
cap_late fell to 0 only at 14.21 ns (ss_cold) and 12.91 ns (ss_hot) and stayed 0 to 18.5
ns; with cap_sel 1, setup / hold 331.2 / 359.0 ps (ss_cold) and 350.1 / 348.5 ps
(ss_hot). The answer passes the replica serialiser, two CML flip-flops, cml2cmos and a
CMOS flip-flop; the lane read 3.6 ns after its flip. The sequencer waits 422 ns (reset
value) after a flip.

## Fix (rtl/qc_logic.sv, the capture step)
The sequencer reads N times per phase (CAP_CFG[15:12], 1..15, reset 8; the wait before
each read CAP_CFG[11:0], reset 64 wclk cycles; a field written 0 is refused) and keeps
the phase with fewer late reads: the first phase (CTRL.CAP_MAN) is kept if never late,
a tie keeps the first. Late reads on both phases set CAP_BOTH, all 2N late also CAP_TOUT;
both are flags, and the bring-up ends READY unless a duty loop times out. CAP_CNT holds
the late reads per phase. The step takes at most 1,110 wclk cycles (7.1 us) at reset.

Run: `signoff sim signoff/quadcarve.toml logic` (benches/logic.py, Icarus 13): 143
checks, 0 failures. Its capture cases (either phase fewer in both orders, a tie, never
late, one clean phase, all late, 3 reads of 16 cycles, refused writes) give each read a
known answer; with the comparison reversed in a copy of the RTL (run once, not
committed) the four fewer-late cases and the one-clean case failed. Yosys (synth -top
qc_logic): 3,111 cells, 540 flip-flops, no latch. Flow on this RTL:
docs/failures/flow-timing.md, Result.

## Status
Fixed in the logic. Not run: the bring-up on transistors with N reads per phase
(benches/lane.py and capture_tran's --cap-sel auto emulate one read per phase); how
many of eight reads come out late at ss_cold is not measured.
