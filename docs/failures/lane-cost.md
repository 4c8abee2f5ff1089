# The lane cost 1,287 to 1,766 CPU s a run: too much to sign off nine of them

Seen: a clean clone's whole sign-off run took 1,287 to 1,766 CPU s per lane run
(ss_hot to ff_cold), 29.8 ns simulated of which 12.8 ns were compared; nine runs
(four corners, five mismatch samples) are 3.6 CPU hours, about 110 minutes on a
2-core machine against CI's 120-minute stop.

Measured on the first 6 ns of the typical lane (benches/lane.py deck of that
version, schematic netlists, one thread, CPU s of the whole ngspice run including
about 28 s of parsing the kit's libraries and expanding the subcircuits):

| variant | Newton iterations | CPU s |
|---|---|---|
| as it was: pulse clocks, 5 ps largest step, default solver, 32 kit flip-flops | 5,500 | 330 |
| `.option klu` | 5,500 | 254 |
| KLU, flip-flops replaced by their D sources (cost estimate only) | 5,761 | 171 |
| the same with trtol = 15 | 5,745 | 182 |
| the same with reltol = 2e-3 | 5,531 | 160 |
| the same with a 10 ps largest step | 3,950 | 123 |
| KLU, no flip-flops, clocks as three harmonics (no breakpoints), 5 ps | 4,625 | 135 |
| the same, 10 ps | 3,644 | 110 |
| the same, 20 ps | 2,468 | 73 |

Of the analysis time, 82 % is device evaluation ("Matrix load time" 222 s of 273 s in
the `rusage all` run), nearly all of it the PSP103 MOS models; factor and solve take
10 %. The run took 1,580 time points in 6 ns (3.8 ps apiece, held to the 5 ps
largest step) at 3.65 Newton iterations each.

Cause: (1) the bench's 32 standard-cell flip-flops (1,088 PSP transistors, 43 % of the
deck's MOS) cost as much as the IP's own CMOS; (2) the four pulse clock sources put a
breakpoint at every ramp corner, about 20 a ns, and each breakpoint restarts the step
control from a small step; (3) the 5 ps largest step held the step below what the
truncation-error control asks for between edges; (4) the default sparse solver.

Fix (benches/lane.py):
- the word source is XSPICE digital parts (seven d_dff holding the PRBS7 state, XOR
  trees for the 32 bits of the word) clocked by the IP's own clk312 through an
  adc_bridge, each bit through a dac_bridge with 60 ps edges and 1 kohm: no
  transistors on the bench side, and the launch edge is the IP's own;
- the clocks are sums of three harmonics of the trapezoid, with no breakpoints;
- `.option klu`;
- a second trap, found on the way: with any XSPICE 'A' part in the circuit, ngspice
  sets trtol to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"),
  seven times tighter than the default, and the first lane with the word generator
  took over 1,000 CPU s; `set xtrtol=7` in the deck's control section keeps the
  default (the `.option trtol` line does not);
- the lane stops by itself: three legs (to the release of div_rst, to the first
  rising edge of clk312, then the latency and the compare window from that edge)
  instead of a fixed stop time sized for the slowest start-up.

The largest step, on the whole lane (benches/lane.py, tt, schematic netlists, the
word generator, harmonic clocks, KLU, xtrtol 7, codes pre 0 / post 5, duty codes 32):

| largest step | result | CPU s of the lane deck |
|---|---|---|
| 20 ps | "Timestep too small" at 4.07 ns in the driver's vgh unit (QGH) | - |
| 10 ps | "Timestep too small" at 4.3 to 5.3 ns, in QGH (the driver before its level shift) and in a level-shift bias unit (QLS5) of the present driver; with xtrtol 4 at 4.48 ns | - |
| 7 ps | 0 errors in 128 bits, eye 198.2 mVppd, 0.875 UI, 25.06 pJ/bit | 570 |
| 5 ps | 0 errors in 128 bits, eye 201.9 mVppd, 0.875 UI, 25.06 pJ/bit | 677 |

(CPU seconds on a machine shared with other runs, 8 cores, load 7 to 10.) Every
"Timestep too small" came in the first 5.3 ns, while the bias lines and the driver's
bias units are still rising: npn13G2v units with resistive collectors pass through
saturation there, and Newton fails at any step once a large step has taken the
solution into that state. The lane keeps a 7 ps largest step: the eye is 1.8 % lower
than at 5 ps, within the 1.6 ps phase grid's effect on the sampling phase (47.7 ps
against 41.4 ps), for 16 % less time.

Not met: the 360 CPU s asked of one lane run. In the whole sign-off run the lane deck
took 560 to 650 CPU s (ff_cold to the tt mismatch samples), and the lane bench also
makes the model's block runs and the duty flow first: 715 to 800 CPU s a run in all
(`cpu_lane_s` and `cpu_s`, printed by each run). The slow-corner start-up adds to it:
the dividers' first clk312 cycle after div_rst is released is 3.05 to 5.7 ns long, so
the lane compares from the second clk312 edge, 3.2 to 5.7 ns later than the first. What is left: the PSP evaluation of the IP's own 1,500 MOS (ser_32to8
alone has 960) at about 4.7 Newton iterations a time point; next steps are the
driver's static thermometer decoder moved into qc_logic (228 MOS), a leaner cmos_ser2,
and a start-up that lets the compare begin earlier.

At ff_cold the whole sign-off run (bash .ci/run on a clean clone, 7 ps largest step,
the lane comparing from the second clk312 edge) stopped with "Timestep too small" at
10.76 ns in the driver's level-shift bias unit QLS5, the same device that stopped the
10 ps runs at tt; an earlier run of the same corner, comparing from the first clk312
edge (so with its stops at other times), passed with 0 errors, 195.8 mVppd and
19.31 pJ/bit. The trap is numerical (Newton fails at every step once there), and it
sits on the driver's bias units with resistive collectors; it stays open on the
pending list at ff_cold (prbs_errors, prbs_bits, eye_height, eye_width,
model_agreement). Next: a 5 ps largest step at ff_cold, or the level-shift units'
collector nodes given the capacitance of their 10 kohm resistors' bodies.

Next attempts (benches/lane.py through signoff at tt, schematic netlists):
- The driver's six npn13G2v level-shift sinks, where every ff_cold stop was, became
  plain rppd resistors (cells/ffe_driver.sch, RLS): the ff_cold lane now runs to its end
  (0 errors in 128 bits; its low eye is docs/failures/lane-ff-cold-bias-startup.md).
- The driver's CMOS thermometer decoder (228 MOS) moved into qc_logic, which now drives
  thermometer pins: the tt lane deck took 787.5 CPU s (23,219 Newton iterations, 5,012
  time points for 30.97 ns), against 823.4 CPU s before, on a machine loaded 10 to 24
  (against 7 to 10), so the saving is within what the load moves; 0 errors in 128 bits,
  199.5 mVppd, 20.90 pJ/bit.
- A 10 ps largest step with the level-shift sinks gone (by hand, `--codes 0,5,35,35`):
  "Timestep too small" at 8.06 ns in the driver's vgh unit QGHB, the other npn13G2v
  bias unit with a resistive collector.
Status: not met after these attempts. The lane deck stays at 7 ps and about 790 to 980
CPU s a run; what remains is the PSP evaluation of the CMOS serialiser and the 31 ns of
simulated time (start-up, latency and the 12.8 ns compare).

With the capture level in qc_tx, the extracted driver and pads and the new bias_gen
(bash .ci/run on a clean clone of commit 745bf65, stopped after the tt runs): the tt
lane deck took 842.7 CPU s at 7 ps (34.8 ns simulated, the compare from word 3 after
the cap_sel step), the five tt mismatch samples 868.8 to 902.0 CPU s, 1,164 to 1,230 CPU s
with the model's block runs and the duty flow. The ff_cold lane of that run stopped with
"Timestep too small" at 9.91 ns in a pair of the extracted driver (QAA[1]); the largest
step went back to 5 ps, which the capture level's lanes had needed too (about 19 % more
time points).

Run C (`bash .ci/run` on a clean clone of commit 9320e37, 8 cores; the lane at 5 ps, the
model's block runs under KLU with the bias start hint, carve_mux4 at 4.8 mA): the lane
deck took 1,019 to 1,592 CPU s (32.9 to 38.7 ns simulated; ss_cold the most), 1,218 to
1,800 CPU s with the block runs (about 60) and the duty flow (about 150); the nine lane
runs 13,966 CPU s, the whole CI run 19,929 CPU s (332 CPU minutes) and 3,546 s of wall
time. Status: not met, at about four times the 360 CPU s asked; the attempts above are
the recorded ones.
