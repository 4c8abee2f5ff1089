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

## The second round: a lane deck of 480 CPU s, a lane bench of 700, a whole run of 180 CPU minutes

**Seen.** Run H (commit 417b1a5's tree): the tt lane deck 26,072 Newton iterations over
6,331 time points, 788 CPU s; the lane bench 769 to 943 CPU s a deck and 1,024 to 1,394 a
bench; the whole `make test` 17,041 CPU s. Every step of the deck but 64 is the 5 ps
largest step, so its cost is its simulated ns times about 865 iterations a ns, times the
cost of an iteration, half of which was the CMOS (ser_32to8's 1,016 MOS alone 23 to 35 %).

**Attempts** (tt lane deck, `signoff sim signoff/quadcarve.toml lane --corner tt --samples 0`
unless said; CPU s on this machine with other runs beside it):

| change | iterations / points | deck CPU s | eye height | result |
|---|---|---|---|---|
| run H | 26,072 / 6,331 | 788 | 209.2 mVppd | |
| (1) fewer devices an iteration: cmos_ser2 a 24-MOS C2MOS stage, ser_32to8 1,016 into 616 MOS (cells/cmos_ser2.sch, docs/failures/cmos-ser2-sizing.md); the drawn blocks' extractions reduced (layout/reduce_pex.py: carve_mux4 760 capacitors into 244, the driver 6,486 into 1,775; docs/datasheet.md, Reduced extractions) | 24,757 / 6,081 (`--codes`, by hand) | 693 | 211.8 | kept; 12 % less CPU, not 40 % |
| (2) fewer iterations a step: largest step 7 ps with trtol 1 (docs/failures/lane-step-control.md) | -8.7 % | | -2.9 mV | dropped: 8 and 10 ps stop outright |
| (3) fewer simulated ns: the divider held definitely so that it can be released as soon as the bias lines settle, the lines aimed at 3 ns (cml_divrst steered reset, bias_gen's faster loop and start-up, bias_sw's power-on pulse; docs/failures/bias-gen-start-handover.md, lane-driver-start-load.md) | 25,532 / 6,132 | 708 | 214.0 | the divider holds its state (-0.23 to -0.35 V) and starts on the first edge of I, but the lines settle 5.5 to 9.9 ns after the ramp under ffe_driver's start-up load: the release stays at 7.868 ns |

The far end of attempt (3)'s row is the channel replayed from the deck's pad voltages
(benches/farend.py): it reads about 4 mV more eye than the deck's own far end, which the
Newton iteration's error shifts (docs/failures/lane-far-end-replay.md; replay against the
deck's own far end in this run: 0.95 mV rms, 3.43 mV at most). Run H's 209.2 mVppd was read
on the deck's own far end; 214.0 against it is those 4 mV and the serialiser's and bias
changes (the model's eye of the same bits, 206.2 mVppd, agrees within 3.64 %).

**Cause.** What is left is the PSP and VBIC evaluation of about 1,100 MOS and the HBTs at
the 5 ps step over 30.5 to 33.7 simulated ns: 7.9 ns of power-up before the release (the
lines' settling under the driver's start-up load), 6.2 ns of the word pipeline, the 12.8
ns of the 128 bits and the tail. A shorter power-up needs the driver's start-up load off
the lines (its switch gates charged from another supply) or an operating point the
solver reaches (docs/failures/lane-operating-point.md).

**Status.** Not met. Run I (`bash .ci/run` on a clean clone of commit 7e22b37, 8 cores,
the configurations side by side): lane decks 688 to 865 CPU s (`cpu_lane_s`), lane
benches 1,075 to 1,497 (`cpu_s`; the capture run 211 to 461 of it), the whole run 18,765
CPU s (313 CPU minutes) and 3,265 s of wall time, against 480, 700, 180 CPU minutes and 45
minutes (the README's Cost gives each part). Where the wall time goes: the eight lanes
that start first run side by side from 01:56 to 02:19-02:25 (23 to 29 minutes, beside the
carve and driver configurations and the dcc and model runs); the ninth (tt_sample_5) can
start only when one of them ends and runs alone to 02:37; the five faults then take 396 s.
Nine lanes on eight cores cost one more lane's length of wall time; on two cores the
CPU seconds alone are 156 minutes.
