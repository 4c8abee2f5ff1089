# Quad-Carve

Quad-Carve is a 10 Gb/s NRZ transmitter IP on IHP SG13G2 for the host side of a
retimer in optical modules. It takes a 64-bit word at 156.25 MHz (as 32 bits at
312.5 MHz from its controller) and drives a differential current-mode signal
through 14 dB of loss at 5 GHz. Its technique is the quarter-rate pulse-carving
transmitter with a 3-tap FFE: each tap (pre, main, post) has its own HBT 4:1
multiplexer whose 1-UI windows are carved by ANDing adjacent quadrature phases,
and the taps sum in a segmented CML driver with rppd back-termination. HBT CML at
2.5 V handles every stage at 1.25 GHz and above, 1.2 V CMOS the slower
serialising and control. A SystemVerilog controller (qc_logic) brings it up,
corrects the quarter-rate duty cycle with codes it finds, and sets the FFE codes
that a statistical-eye model (model/) chooses on the corner's transistor runs.

```
 word[63:0] ─► qc_logic ─ ser_d[31:0] @312.5 Mb/s ─► ser_32to8 (CMOS 2:1 tree) ─► 8 × 1.25 Gb/s ─► cmos2cml × 8
   registers, sequencer, PRBS7,                                                                    │
   duty loop, 64:32 stage        clk312, wclk ◄── cmos_div2 ×3 ◄── cml2cmos ◄── cml_div2 ◄─ I     cml_ser2 × 4 (HBT 2:1 @1.25 GHz)
        ▲ dcc_*_dec   │ dcc_i, dcc_q, ffe_pre, ffe_post                                            │ 4 × 2.5 Gb/s
 I, Q 2.5 GHz ─► clk_in ─► dcc_corr (I, Q) ─► clk_tree (cml_buf) ─► I, Q ─► retime_taps (CML latch chains)
        │                                          │                         │ pre / main / post × 4
        └─ strongarm ◄─ dcc_lpf ◄─ dcc_lim ◄─ carve clock pins carve_mux4 × 3 (windows = I·Q, Q·Ib, …)
 iref 50 uA ─► bias_gen ─► tail biases                                       │
                                                  ffe_driver (16 units, rppd) ─► pad_esd ─► txp/txn
```

## Results

**No whole sign-off run of the present commit has completed.** The figures below come
from this session's runs, each named:

- **Run A**: `bash .ci/run` on a clean clone of commit 745bf65, with the drawn ffe_driver
  and pad_esd extracted in every bench. pytest passed; `signoff run
  signoff/driver.toml` gave **SIGNOFF PASS** (DRC 0, LVS match for both cells, pex, the
  return-loss row at four corners on the extraction, the layout fault caught); of
  signoff/quadcarve.toml the tt lane, its five mismatch samples, nearend, rl and part of
  dcc finished before the run was stopped by hand (its ss_hot and ff_cold lanes had
  failed, see below). `signoff run signoff/driver.toml --release` on the same tree:
  SIGNOFF PASS.
- **Run B**: `bash .ci/run` on a clean clone of commit 76f165d (the model's block runs on
  Sparse 1.3 again, the lane at 5 ps): pytest passed (274 tests) and signoff/driver.toml
  gave SIGNOFF PASS again; it was stopped by hand 40 minutes into signoff/quadcarve.toml,
  when the lane decks had only started: with the extracted driver the block runs take about 25 minutes
  under Sparse 1.3 (docs/failures/model-block-run-klu.md). It gave no figures.
- The last whole runs that completed (bash .ci/run on commits 0a5fba3 and 5537a48,
  SIGNOFF OPEN for both configurations) predate the drawn blocks, the capture level, the
  new bias_gen, carve_mux4 and duty detector; their figures are not repeated here.

All are transistors; in run A the driver and pads are extracted (capacitance only) and
every other block is its schematic with estimated wire loads. Model figures are
estimates of the statistical-eye model fed with the corner's transistor block runs,
assuming 2 mV rms noise and 1 ps rms random jitter. Nothing is signed off.

| row | limit | figures (run A unless named) | status |
|---|---|---|---|
| prbs_errors, prbs_bits (tt), prbs_errors_mismatch | 0 errors, at least 127 bits | 0 errors in 128 bits at tt and in each of the five tt mismatch samples | met at tt; ss_hot, ss_cold, ff_cold not measured in these runs |
| eye_height, eye_height_mismatch | at least 100 mVppd | 192.8 mVppd at tt; 187.3 to 198.9 over the samples | met at tt |
| eye_width | at least 0.55 UI | 0.875 UI at tt; 0.797 to 0.859 over the samples | met at tt |
| energy | at most 28 pJ/bit (tt) | 22.87 pJ/bit | met |
| model_agreement | at most 20 % | 6.76 % at tt; 5.11 to 8.91 % over the samples | met at tt |
| swing | at least 800 mVppd | 898.8 / 934.2 / 936.0 / 853.9 at tt / ss_hot / ss_cold / ff_cold | met |
| deemph_max | at least 12 dB | 17.84 / 17.88 / 17.87 / 17.87 dB | met |
| deemph_min | -0.1 to 0.1 dB | -0.200 / -0.326 / -0.208 / -0.144 dB | **missed** on the extraction (signoff/pending) |
| return_loss, driver: driver_return_loss | at least 8 dB | 10.53 / 9.07 / 9.89 / 11.14 dB | met |
| duty_error | at most 2 % | run A: 0.064 and 0.095 % at tt, 0.152 and 0.255 % at ss_hot (duty_in 45 and 55); 0.04 to 0.29 % at the four corners (signoff sim dcc while the detector was built) | met where run |
| duty_error_mismatch | at most 2 % | 0.08 to 0.49 % over the ten tt mismatch runs (signoff sim, while the detector was built) | met |
| model_eye_1e12, model_eye_18db, model widths | stretch | 156.8 mVppd at 1e-12 and 91.3 mVppd over 18 dB at tt (signoff sim model, the extracted driver, KLU), widths 0.68 / 0.63 UI | met at tt |
| logic_bench, logic_calibration_timeout, logic_reset | 0, 1, 0 | 0 failures, flagged, 0 unknown outputs (benches/logic.py) | met |
| flow_route ... flow_hold_fast | 0 violations, 5 % derate, slack at least 0 | 0 route and 0 antenna violations, 5 %, setup / hold +0.173 / +0.118 ns slow, +0.768 / +0.089 ns fast (signoff sim flow while the flow was built) | met there; not rerun in run A or B |



Per lane run (benches/lane.py through signoff in run A: 128 bits compared from
serial bit 96 (after the cap_sel step), PRBS7 from the word generator on the IP's own clk312, the model's FFE
codes and the logic's duty codes found at a 50 % input, cap_sel set from cap_late as the
sequencer sets it; transistors, the driver and pads extracted; the eye height is taken at
the centre of the widest run of error-free sampling phases, benches/lanemeas.py; 128
bits prove no low error rate):

| run | errors / bits | eye height mVppd | eye width UI | energy pJ/bit | model eye mVppd (error %) | cap_sel | latency ns | window1 / window3 ps | I-to-Q skew ps | codes pre/post, dcc I/Q | sim ns | CPU s deck / all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 128 | 192.8 | 0.875 | 22.87 | 205.8 (6.76) | 0 | 6.174 | 103.5 / 96.1 | 0.17 | 0/5, 35/35 | 34.788 | 842.7 / 1164.1 |
| tt_sample_1 | 0 / 128 | 194.2 | 0.797 | 23.39 | 211.5 (8.91) | 0 | 6.180 | 98.5 / 100.3 | 0.13 | 0/5, 33/34 | 34.780 | 868.8 / 1274.1 |
| tt_sample_2 | 0 / 128 | 193.1 | 0.844 | 23.19 | 206.8 (7.09) | 0 | 6.174 | 102.5 / 98.2 | -2.19 | 0/5, 34/40 | 35.192 | 875.2 / 1270.6 |
| tt_sample_3 | 0 / 128 | 198.9 | 0.859 | 23.96 | 213.5 (7.32) | 0 | 6.180 | 103.8 / 97.4 | -0.19 | 0/5, 35/34 | 35.184 | 886.7 / 1233.6 |
| tt_sample_4 | 0 / 128 | 187.3 | 0.859 | 23.04 | 198.1 (5.76) | 0 | 6.183 | 105.6 / 94.7 | -0.27 | 0/5, 34/36 | 35.181 | 902.0 / 1310.2 |
| tt_sample_5 | 0 / 128 | 196.3 | 0.859 | 23.52 | 206.3 (5.11) | 0 | 6.173 | 101.8 / 97.4 | -0.24 | 0/5, 35/33 | 34.786 | 891.1 / 1199.4 |
| ss_hot | no figure: the model's block run before the lane deck found no operating point under KLU (docs/failures/model-block-run-klu.md); the deck is back on Sparse 1.3 | | | | | | | | | | | |
| ss_cold | no figure: the run was stopped by hand to start the next one | | | | | | | | | | | |
| ff_cold | no figure: "Timestep too small" at 9.91 ns in a pair of the extracted driver (QAA[1]) at the 7 ps largest step; the lane now takes 5 ps: see the runs by hand below | | | | | | | | | | | |

Runs by hand on the final tree (`python3 benches/lane.py --corner C --codes 0,5,DCCI,DCCQ`:
the lane deck alone at the 5 ps largest step, with the codes given instead of the
model's and the logic's, transistors with the extracted driver and pads, 128 bits):
ff_cold 0 errors, 189.5 mVppd, 0.859 UI, 24.30 pJ/bit, cap_sel 0, 1,208 CPU s;
ss_hot 0 errors, 190.4 mVppd, 0.859 UI, 21.40 pJ/bit, cap_sel 1 (flipped after
cap_late read 1), 1,099 CPU s. They are debugging runs, not sign-off figures.

The duty flow: see the table above; block figures at each corner are in each leaf's header.

Far-end eye of run A at tt (each lane run writes eye.png in its run folder; the other
corners' eyes wait for a whole run):

![Far-end eye, lane, tt, run A: transistors, driver and pads extracted, 128 bits](docs/plots/eye_lane_tt.png)

Other plots: the channel's loss (docs/plots/channel_loss.png), the model's bathtub and
statistical eye at tt (docs/plots/bathtub.png, stateye.png; estimates), the duty
training trace (docs/plots/duty_training.png), the return loss of the extracted driver
with its pads per corner (docs/plots/return_loss.png, run A), and the
layouts of ffe_driver, pad_esd and the routed logic (docs/plots/ffe_driver_layout.png,
pad_esd_layout.png, logic_layout.png). The margin table (tools/margins.py, docs/margins.md)
and the generated results table (tools/readme_table.py) wait for a whole run.

## Commands

- `make lane` — the main job: the lane at the typical corner on transistors, with the
  drawn driver and pads extracted (the model's block runs and FFE codes, the duty flow
  with the logic in Icarus, then PRBS7 through pads and channel), printing errors, bits,
  eye height and width, energy per bit, the carve windows, the model's eye of the same
  bits and the CPU seconds, and writing the far-end eye to docs/plots/eye_lane_tt.png.
  It installs the Python packages it needs first (about 20 CPU minutes).
- `make test` — the tests: pytest, then `signoff run` whole on each configuration
  in signoff/, then signoff/pending. It installs the Python packages it needs first.

`make` lists every target (also `make layout` for the drawn blocks' GDS and extractions,
`make flow` for the logic's OpenROAD flow, `make lanes`, `logic`, `model`, `dcc`,
`nearend`, `rl`, with `CORNER=`). The project needs ngspice 45, xschem, Magic, KLayout
with its Python module (`$PYTHON_EXE`), Icarus Verilog 13 (iverilog, vvp), Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 (NumPy, SciPy, Matplotlib, scikit-rf, pytest from PyPI) and
**`signoff`**, the sign-off tool, which judges every row of the specification. Its
last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every
failure is on the pending list (signoff/pending), which names each row, cell and fault
of the specification that is not met or not built yet, with its reason.

## Cost

Measured on this machine (8 cores, one thread per ngspice run, other runs sharing it),
from the figures each bench prints (`cpu_s`, `cpu_lane_s`):

| part of `make test` | runs | CPU s a run |
|---|---|---|
| lane: model block runs, duty flow, lane deck (run A, 7 ps, block runs under KLU) | 9 | 1,164 to 1,310 at tt and its samples, of it the deck 843 to 902 |
| the same with the model's block runs on Sparse 1.3 and 5 ps (run B) | 9 | the block runs alone about 1,500 (25 minutes); not measured to the end |
| dcc | 18 | 99 to 155 (while the detector was built) |
| model | 4 | about 1,500 on Sparse 1.3 with the extracted driver; 43 under KLU at tt |
| flow | 1 | about 2,000 (2 threads, 23 to 30 minutes of wall time) |
| nearend, rl (KLU, extracted driver) | 4, 4 | about 50, 14 |
| pytest | 1 | about 100 to 150 |
| signoff/driver.toml whole (DRC, LVS, pex, rl, fault) | 1 | about 2 minutes of wall time |

Not met: 360 CPU s a lane run and 150 CPU minutes for the whole `make test`
(docs/failures/lane-cost.md, model-block-run-klu.md). With the block runs on Sparse
1.3 the lanes alone pass 6 CPU hours, and the flow adds about 34 CPU minutes; on a
2-core machine the whole run does not fit CI's 120 minutes.

## Where things are

| folder | what |
|---|---|
| cells/ | xschem leaf schematics, each with its topology and sizes in its header |
| spice/ | hand-written SPICE levels above the leaves (ser_32to8, cml_ser2, cml_div2, retime_taps, clk_tree, dcc_det, capture, qc_tx) |
| rtl/, tb/ | qc_logic in SystemVerilog; its self-checking bench, the reset test and the duty-loop harness (Icarus) |
| model/ | the statistical-eye model (NumPy) |
| channel/ | the channel builder (scikit-rf RLGC line with skin and dielectric loss and a connector step) and its passive SPICE export |
| benches/ | the sign-off benches (lane, model, dcc, logic, flow, nearend, rl), block benches and the measurement code |
| layout/ | the drawing scripts of ffe_driver and pad_esd, pad_esd's own extraction, the merge of identical parallel units in ffe_driver's |
| flow/ | the logic's OpenROAD flow: script, config.mk, SDC, hooks |
| tools/ | the README's results table, the margin table, the return-loss plot (from a sign-off run) |
| signoff/ | the two configurations, the copied limits, the pending list |
| tests/ | pytest: measurement code, channel, model, logic, the lane deck; cases/, faults/ |
| docs/ | datasheet.md, architecture.md (levels, bias, timing, bit order, duty correction), plots/, failures/ |

## Benches

| bench | what it measures | run by |
|---|---|---|
| benches/lane.py | the model's codes, the logic's duty codes, then PRBS7 errors and bits at the far end, eye height and width (at the centre of the widest run of error-free phases, benches/lanemeas.py), energy per bit, carve windows and I-to-Q skew, the model's eye of the same bits | signoff (`lane`), `make lane` |
| benches/model.py | per-tap far-end pulse responses from transistor block runs, FFE codes on the model, eye at BER 1e-12 (14 dB, 18 dB, tap spacing 1, 0.75, 0.5 UI) | signoff (`model`), `make model` |
| benches/dcc.py | duty error at the carve clock pins after correction, from 45 and 55 %, with the codes the logic found (Icarus) on the transistor corrector and detector | signoff (`dcc`), `make dcc` |
| benches/logic.py | the logic bench's failures, the calibration time-out flag, unknown outputs after reset | signoff (`logic`), `make logic` |
| benches/flow.py | the logic through the stock OpenROAD flow: route and antenna violations, derate, setup and hold slack at the slow and fast corners, from the flow's own reports | signoff (`flow`), `make flow` |
| benches/nearend.sp, rl.sp | near-end swing and de-emphasis; differential return loss 10 MHz to 5 GHz | signoff (`nearend`, `rl`) |
| benches/*_tran.py, *_op.py, *_ac.py | one block each: delays, levels, swing, VCE and VBC against ratings | by hand, `python3 benches/NAME.py --corner tt` |
| channel/check.py | the SPICE channel's pulse against an FFT of its S21, passivity to 100 THz, a decaying response | `make channel`, tests |

## Limitations

- The lane's rows stand on transistors with the drawn driver and pads extracted (capacitance only: Magic gives no wire resistance here) and every other block as its schematic with estimated wire loads; the model rows are the statistical-eye model's estimates, fed with each corner's transistor block runs and assuming 2 mV rms noise and 1 ps rms random jitter. 128 compared bits prove no low error rate; ngspice's devices are silent in transient.
- deemph_min is missed on the extracted driver, -0.200 dB at tt and -0.326 dB at ss_hot against -0.1 .. 0.1 dB (-0.05 to -0.09 dB on the schematic): the extracted wiring of the base nets (47 to 60 fF, 10 fF estimated) and of txp / txn (86 to 89 fF, 30 fF) slows the isolated bits; five recorded attempts, open on the pending list (docs/failures/driver-layout-deemph-min-extracted.md). The same setting with the real carve_mux4 in front reads +0.13 to +0.26 dB on the schematic (docs/failures/driver-deemph-min-carve-edges.md); the near-end deck drives the taps from sources behind 120 ohm.
- Cost: one lane run costs 1,164 to 1,310 CPU s in run A (843 to 902 of it the deck at 7 ps), more at 5 ps and with the block runs on Sparse 1.3, against the 360 CPU s asked (docs/failures/lane-cost.md: the XSPICE word generator, harmonic clocks, KLU, the decoder moved into the logic, rppd level-shift sinks; a 10 ps largest step stops in the driver's vgh unit). The whole `make test` is well over the 150 CPU minutes that a 2-core machine allows within CI's 120 (run B did not finish).
- Energy at tt is 22.87 pJ/bit against the 28 of the specification; the 20 pJ/bit aimed at is not met (docs/failures/lane-energy.md): the capture level, the duty detector's limiting stages and the now accurate bias mirror added to it.
- The capture phase (cap_sel from cap_late) is measured at five of the twelve conditions (corner and vdd +-5 %), at least 131.5 ps of setup and 355.7 ps of hold; the other seven are not run (docs/failures/capture-bench-cost.md). At ss_cold both phases can read cap_late high although each leaves 130 to 150 ps, so the sequencer's default of two tries would end the bring-up in FAILED; the detector's 200 ps window or the sequencer's rule needs a change (docs/failures/capture-both-phases-late.md).
- The lane starts from a supply ramp with every node at 0 V (`uic`): ngspice does not converge on the whole lane's DC operating point (docs/failures/lane-operating-point.md). bias_gen now reaches 1 % of its final current 7.1 to 11.4 ns after the ramp starts; the compare begins after the third clk312 edge, about 14 ns later than that.
- benches/ffe_driver_tran.py (the driver behind three carve_mux4) was last run before the decoder moved into the logic and before the driver was drawn; its figures in the driver's header are marked so. The block benches that include bias_gen (clk_in, cml_buf, clk_tree and others) were not rerun with the new bias_gen; their headers' figures are from the earlier cell, whose mirror was about 1 % low at tt and 3.8 % low at ss_hot.
- The model's circuit fault (bias_ref_resistor_short) moves the model's rows, but signoff runs no stretch row under a fault; it is caught on swing (signoff/pending, the tool: row).
- Not run in this session's whole runs: the lanes at ss_hot, ss_cold and ff_cold on the present tree (run A's ss_hot stopped in the model's block run under KLU, since reverted to Sparse 1.3; its ff_cold lane stopped at 7 ps, since 5 ps), the model bench at the four corners, and the flow; `signoff run signoff/quadcarve.toml --release` was not run (a release runs every check, and it refuses while the pending list holds rows).

## Release readiness

`signoff run signoff/driver.toml --release`: SIGNOFF PASS (DRC, LVS, pex, the row at four
corners on the extraction, the layout fault). `signoff run signoff/quadcarve.toml
--release`: not run; it refuses by definition while signoff/pending holds rows
(deemph_min on the extraction, the tool: row on the model's fault), and a whole run of
it did not complete in this session.
