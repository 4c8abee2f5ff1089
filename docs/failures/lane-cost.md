# The lane costs more than the 360 CPU s a run that the budget leaves

**Seen.** Run C (bash .ci/run, commit 9320e37): lane deck 1,019 to 1,592 CPU s a run,
lane bench 1,218 to 1,800, against 360 and 600.

**Changes** (benches/lane.py deck at tt, schematic netlists, driver and pads extracted,
one thread, `--codes 0,5,35,35 --cap-sel 0` unless said; CPU s of ngspice):

| change | Newton iterations | time points | CPU s | sim ns |
|---|---|---|---|---|
| run C's deck (measured at commit f157582): power-up, release at 4 ns, four stop legs, compare from word 3, lag searched 0 to 22 bits, 5 ps, reltol 1e-3 | 32,054 | 7,142 | 1,308 | 34.8 |
| DC operating point, dividers held | not reached | | | |
| cap_sel static from the capture run, one transient, compare at the fixed latency, release at 2.0 ns, 32 bits | 11,706 | 2,997 | 480 | 14.9 |
| release at 7.868 ns, bias lines settled (at 2.0 ns the divider started 4 ns late), 32 bits | 19,723 | 4,820 | 739 | 23.9 |
| one stop, at the first clk312 edge, 128 bits, reltol 2e-3, abstol 1e-10, vntol 1e-4, chgtol 1e-13, 5 ps | 24,960 | 6,006 | 922 | 29.8 |
| the same, reltol 1e-3, abstol 1e-12, vntol 1e-5: 204.6 against 203.0 mVppd | 26,929 | 6,222 | 1,010 | 29.8 |
| 7 ps largest step: 198.1 against 203.0 mVppd (4.9 mV, over the 3 mV allowed) | 19,682 | 4,330 | 744 | 29.8 |
| 10 ps: "timestep too small" at 7.83 ns in the driver's pair QAA[1] | | | | |
| clocks held during the power-up (power-up run): 26 against 29 CPU s a ns, same state at the release; dropped | 8,770 | 2,524 | 323 | 12.5 |

**Cause.** The power-up (bias lines settled 6.0 ns after the supplies at tt, 7.5 ns at
ss), the CMOS start (1.2 ns tt, 4.3 ns ss_cold), the pipeline's 6.2 ns and the 128 bits'
12.8 ns, at about 30 CPU s a simulated ns (`rusage all`: 80 % device evaluation, nearly
all PSP103). The capture run pays the power-up again for each phase it reads.

**Three attempts at 360 CPU s:** (1) the DC operating point, to drop the 7.9 ns before
the release: not reached (docs/failures/lane-operating-point.md); (2) an early release,
2.0 ns: the divider starts late and irregular; (3) a longer step: 7 ps moves the eye 4.9
mV, 10 ps stops.

**Status.** Not met. In run F (`bash .ci/run` on a clean clone of commit 671ccb6:
the capture run of eight reads a phase, the glitch-free clock switch's 100 MOS and the
tap training in): the lane deck 755 to 890 CPU s (`cpu_lane_s`), the whole lane bench
981 to 1,359 (`cpu_s`), 31.2 to 34.6 simulated ns; the whole run 14,729 CPU s.
