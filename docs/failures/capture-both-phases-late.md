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

## Status
Open. The circuit keeps its margins; what is wrong is the sequencer's verdict. Changes
that would fix it are in the logic (rtl/qc_logic.sv, not changed here): more tries by
default in CAP_CFG[15:12], or, better, several reads per phase and the phase with fewer
late reads kept, with no time-out when both phases read late at times.
