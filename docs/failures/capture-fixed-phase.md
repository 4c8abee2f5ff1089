# cml_ser2 captured the CMOS streams on one fixed divider phase

## What was seen
benches/ser_32to8_tran.py before commit 1d9689c, cml2cmos in front and cmos2cml
behind (schematic): the L1 streams
reach cml_ser2 0.51-0.56 ns after the 1.25 GHz divider's rising edge at ff_cold and
1.04-1.14 ns at ss_cold; the capture on the divider's falling edge (1.2 ns after the
edge that launched them, through the inversion in qc_tx) left about 64 ps of setup at
ss_cold and was never run at ss_hot or with vdd 5 % away from its corner value.

## Cause
The latency from the CML clock through cml2cmos, the 625 MHz divider, the second
serialiser rank and cmos2cml is about 0.5 ns at ff_cold and twice that at ss; with vdd
moving on its own the spread grows further. A spread near one 800 ps bit leaves no one
capture edge safe at every corner.

## Fix
The capture phase is chosen at bring-up instead of fixed (spice/capture.spice):
cmos_ckmux passes the CMOS clock of either polarity of the CML divider (two cml2cmos,
inputs swapped), so cap_sel moves the whole CMOS side by 400 ps against the CML
capture, and a detector (a replica stream, two CML flip-flops on the divider's slave
phase and a CMOS flip-flop) gives cap_late = 1 when the streams change within 200 ps of
the capture edge. Of two capture points 400 ps apart one always lies at least
(window - 400 ps) / 2 from the streams' changes, so the margin no longer depends on the
latency.

Measured (benches/capture_tran.py, schematic; every condition with its run in the table
of the bench's header): the least margin with the phase the detector chooses once the
CMOS timing has settled is 131.5 ps of setup (ss_cold, vdd 5 % low, cap_sel 1) and 212.4
ps of hold (ff_cold at its own vdd, cap_sel 0), over the eight of twelve conditions with
figures; every one met 100 ps of each. ss_hot with vdd 5 % low gives 103.1 ps of hold
with cap_sel 0, the phase the bench's early read kept
(docs/failures/capture-read-during-settling.md).

qc_tx now uses it (spice/qc_tx.spice: cml_div2r, capture, ser_32to8r, pins cap_sel in
and cap_late out), and the lane sets cap_sel from cap_late as the sequencer does before
it compares (`signoff sim signoff/quadcarve.toml lane --corner C --samples 0`, commits
4ee64f0 and 64e58c3): tt, 0 errors in 128 bits, 201.1 mVppd, cap_sel 0; ss_cold, 0
errors, 207.8 mVppd, cap_sel 1, with cap_late still 1 after the flip
(docs/failures/capture-both-phases-late.md).

## Open
Four of the 12 conditions (four corners, vdd at its value and 5 % low and high) have no
figures: ss_hot and ss_cold with vdd 5 % high and ff_cold with vdd 5 % low not run, tt
with vdd 5 % low stopped (docs/failures/capture-bench-cost.md).
