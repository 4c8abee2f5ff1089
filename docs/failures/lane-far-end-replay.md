# Lane: the far end replayed from the pads reads 4 mV more eye than the deck's own

**Seen.** The lane deck now ends once the last compared bit has left the pads, and the
far end comes from channel14 and its far-end load driven by the pads' voltages in a deck
of their own (benches/farend.py). On one lane deck at tt (python3 benches/lane.py
--corner tt --codes 0,5,33,33 --cap-sel 0, commit 6145dd6: schematic blocks, reduced
extractions of the drawn blocks, 0 errors in 128 bits): 213.4 mVppd and 0.875 UI on the
replay; on the same deck's own far end, over the 100 bits it covers, 211.3 mVppd and
0.891 UI against 215.5 mVppd and 0.875 UI on the replay (4.3 mV apart). The two far ends
differ by 1.08 mV rms (3.4 mV at most) over the time both cover; the difference is no
offset and no gain (a fit gives 1.0018 and -0.04 mV), and shifting the replay 0.5 ps
earlier leaves 0.79 mV rms. Replays with largest steps of 1, 2 and 5 ps and reltol 1e-5 to
2e-3 agree with each other and differ from the deck's far end alike (0.95 to 0.99 mV rms
after 2 ns).

**Cause.** The lane's tolerances (reltol 2e-3, vntol 1e-4, chosen for its cost:
docs/failures/lane-cost.md) end each Newton iteration with errors of a few mV at any node,
the channel's included; the replay solves a linear circuit, exact at every step. The same
deck with reltol 1e-4, abstol 1e-12, vntol 1e-6, chgtol 1e-15 (--bits 16, 22 ns,
39,505 iterations, 1,674 s) gives a far end within 0.26 to 0.36 mV rms (0.91 mV at most)
of its own replay. So the replay is the nearer of the two to the converged answer; earlier
tightenings of the lane's tolerances moved its eye the same way (lane-cost.md: 204.6
against 203.0 mVppd at reltol 1e-3).

**Status.** The replay is what the lane compares; it prints replay_rms_mv and
replay_max_mv against its own far end, and fails above 3 mV rms (a wrong channel, load or
sign gives tens of mV). The lane's figures from this change on are the replay's, 4 mV
above the deck's own far end at tt.
