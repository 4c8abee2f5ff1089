# Lane: a tighter truncation control with a larger largest step saves too little

**Seen.** The lane deck runs every step at its 5 ps largest step (truncation tolerance
7, ngspice's trtol, written as xtrtol because the word generator's XSPICE parts would
otherwise lower it to 1): 26,072 Newton iterations over 6,331 time points at tt in run H,
209.2 mVppd at the far end. A tighter truncation control lets ngspice lengthen its steps
between edges and shorten them at the edges, so a larger largest step might cost fewer
iterations for the same eye.

**Tried** (python3 benches/lane.py --corner tt --codes 0,5,33,33 --cap-sel 0, schematic
netlists, driver and pads extracted, commit f4d241f unless said; --tmax and --trtol set
the largest step and the tolerance; CPU s were taken on a machine loaded with other runs,
so the iteration counts are the figure to compare):

| largest step, trtol | netlists | result | eye height | iterations / points |
|---|---|---|---|---|
| 5 ps, 7 (run H) | capacitance extraction of carve_mux4 | 0 errors in 128 bits | 209.2 mVppd | 26,072 / 6,331 |
| 10 ps, 1 | as run H | "timestep too small" at 7.83 ns in the driver's pair xqaa_1_ | | |
| 7 ps, 1 | as run H | 0 errors in 128 bits | 206.3 mVppd (-2.9) | 23,794 / 5,569 (-8.7 %) |
| 6 ps, 1 | as run H | 0 errors in 128 bits | 207.9 mVppd (-1.3) | 25,382 / 6,102 (-2.6 %) |
| 10 ps, 1 | reduced extractions (commit fe36c37) | "timestep too small" at 12.42 ns in xqaa_1_ | | |
| 8 ps, 1 | reduced extractions | "singular matrix" at 6 ns in a retiming latch's clock pair | | |

**Cause.** The circuit has an edge somewhere in every few picoseconds (2.5 GHz clocks
with about 30 ps edges at four places, 10 Gb/s data), so the truncation control, which
takes the smallest step over all nodes, keeps most steps near the largest one; what a
larger largest step saves it loses in shorter steps and more iterations a step (4.27
against 4.12 at 7 ps). At 8 ps and above the Newton iteration fails outright at a
switching HBT pair.

**Status.** Kept: 5 ps, trtol 7. 7 ps with trtol 1 moves the eye by 2.9 mV, at the edge of
the 3 mV the lane's figures may move, for 8.7 % fewer iterations at one corner, and 8 ps
fails; 6 ps saves 2.6 %.
