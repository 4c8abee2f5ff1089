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

**Run C**: `bash .ci/run` on a clean clone of commit 9320e37 (2026-12-19; the commits
after it change only documents, plots, header text, the margin tool and the eye plot's title size), with an empty HOME, on this machine (8 cores):
pytest 275 passed; `signoff run signoff/driver.toml` **SIGNOFF PASS** (DRC 0, LVS match
for ffe_driver and pad_esd, pex, the return-loss row at four corners on the extraction,
the layout fault caught); `signoff run signoff/quadcarve.toml` **SIGNOFF PASS** (every
row of the specification at every corner and sample, the three faults caught);
signoff/pending holds one row, the tool: row on the model's fault. The run took
3,546 s of wall time and 19,929 CPU s (user and system of everything .ci/run ran).

The figures are transistors except the model's: in every lane, nearend and rl run the
drawn driver and pads are their extractions (capacitance only) and every other block
its schematic with estimated wire loads (signoff labels such rows "on the schematic"
because some blocks are). Model figures are estimates of the statistical-eye model fed
with the corner's transistor block runs, assuming 2 mV rms noise and 1 ps rms random
jitter. 128 compared bits prove no low error rate.

<!-- results table -->
<!-- written by tools/readme_table.py from run C: bash .ci/run on a clean clone of commit 9320e37, signoff's spec/table.md and spec/values.csv; do not edit by hand -->
| row | limit | worst | where | least to greatest | status | bench, netlist |
|---|---|---|---|---|---|---|
| prbs_errors_tt: PRBS7 at 10 Gb/s received error-free at the far end, typical corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits_tt: bits compared at the far end, typical corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| prbs_errors: PRBS7 at 10 Gb/s received error-free at the far end, every corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits: bits compared at the far end, every corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| eye_height: far-end eye height, differential peak-to-peak, FFE set, driver extracted (transistors) | at least 100 mVppd | 171.7 mVppd | ss_hot | 171.7 to 210.6 | met on the schematic | lane, schematic |
| eye_width: far-end eye width, FFE set, driver extracted (transistors) | at least 0.55 UI | 0.828 UI | ss_hot | 0.828 to 0.891 | met on the schematic | lane, schematic |
| prbs_errors_mismatch: PRBS7 error-free with device mismatch: latch and driver offsets move crossings (transistors) | at most 0 | 0 | tt sample 1 | 0 to 0 | met on the schematic | lane, schematic |
| eye_height_mismatch: far-end eye height with device mismatch (transistors) | at least 100 mVppd | 199.3 mVppd | tt sample 3 | 199.3 to 208.8 | met on the schematic | lane, schematic |
| energy: energy per bit from both supplies, clock buffers and dividers included (transistors) | at most 28 pJ/bit | 24.61 pJ/bit | tt | 24.61 to 24.61 | met on the schematic | lane, schematic |
| model_agreement: model against transistor far-end eye height, \|model - transistors\| / transistors | at most 20 % | 11.97 % | ss_hot | 1.99 to 11.97 | met on the schematic | lane, schematic |
| swing: near-end swing at the pads, FFE off, differential peak-to-peak (transistors) | at least 800 mVppd | 853.93 mVppd | ff_cold | 853.93 to 937.3 | met on the schematic | nearend, schematic |
| deemph_max: largest de-emphasis setting of the FFE (transistors) | at least 12 dB | 17.995 dB | ss_hot | 17.995 to 18.04 | met on the schematic | nearend, schematic |
| deemph_min: smallest de-emphasis setting, FFE taps off: 0 dB (transistors) | at least -0.1, at most 0.1 dB | -0.087238 dB | ss_cold | -0.087238 to -0.040282 | met on the schematic | nearend, schematic |
| return_loss: differential return loss of the driver with pads, worst from 10 MHz to 5 GHz, extracted (transistors) | at least 8 dB | 9.4797 dB | ss_hot | 9.4797 to 11.416 | met | rl, configured |
| duty_error: quarter-rate I and Q duty error after correction, worst of the two, with the codes the logic found, from a start of 45 and 55 % (transistors) | at most 2 % | 0.27513 % | ss_cold duty_in=55 | 0.039432 to 0.27513 | met on the schematic | dcc, schematic |
| duty_error_mismatch: the same with device mismatch: the comparator's offset cancels by swapping its inputs (transistors) | at most 2 % | 0.69514 % | tt duty_in=45 sample 4 | 0.23114 to 0.69514 | met on the schematic | dcc, schematic |
| model_eye_1e12: model: eye height at BER 1e-12, 1 ps rms random jitter, 2 mV rms noise, 14 dB channel (estimate) | at least 40 mVppd | 151.6 mVppd | ff_cold | 151.6 to 161.4 | met on the schematic (stretch) | model, schematic |
| model_eye_18db: model: the eye is open (at least 1 mV) at BER 1e-12 over an 18 dB trace, same jitter and noise (estimate) | at least 1 mVppd | 87.06 mVppd | ff_cold | 87.06 to 94.99 | met on the schematic (stretch) | model, schematic |
| model_width_1ui: model: eye width at BER 1e-12, taps 1 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.66 UI | ss_hot | 0.66 to 0.67 | met on the schematic (stretch) | model, schematic |
| model_width_075ui: model: eye width at BER 1e-12, taps 0.75 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.71 UI | tt | 0.71 to 0.71 | met on the schematic (stretch) | model, schematic |
| model_width_050ui: model: eye width at BER 1e-12, taps 0.5 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.64 UI | ss_cold | 0.64 to 0.72 | met on the schematic (stretch) | model, schematic |
| logic_bench: self-checking logic bench, loops closed around the model: failed checks | at most 0 | 0 | tt | 0 to 0 | met | logic, configured |
| logic_calibration_timeout: a duty error beyond the DAC's range times out and is flagged (1 = flagged) | at least 1 | 1 | tt | 1 to 1 | met | logic, configured |
| logic_reset: outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 to 0 | met | logic, configured |
| flow_route: stock OpenROAD flow on the kit: violations left after detailed routing | at most 0 | 0 | tt | 0 to 0 | met | flow, configured |
| flow_antenna: stock OpenROAD flow on the kit: antenna violations after routing | at most 0 | 0 | tt | 0 to 0 | met | flow, configured |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing | at least 5 % | 5 % | tt | 5 to 5 | met | flow, configured |
| flow_setup_slow: worst setup slack at the slow corner, routed, 5 % derate | at least 0 ns | 0.2335 ns | tt | 0.2335 to 0.2335 | met | flow, configured |
| flow_hold_slow: worst hold slack at the slow corner, routed, 5 % derate | at least 0 ns | 0.1393 ns | tt | 0.1393 to 0.1393 | met | flow, configured |
| flow_setup_fast: worst setup slack at the fast corner, routed, 5 % derate | at least 0 ns | 0.8 ns | tt | 0.8 to 0.8 | met | flow, configured |
| flow_hold_fast: worst hold slack at the fast corner, routed, 5 % derate | at least 0 ns | 0.1207 ns | tt | 0.1207 to 0.1207 | met | flow, configured |
| driver: driver_return_loss: differential return loss at the pads of the drawn driver with its pads, FFE off, worst from 10 MHz to 5 GHz, extracted | at least 8 dB | 9.4797 dB | ss_hot | 9.4797 to 11.416 | met | rl, layout |
<!-- end of results table -->

Per lane run (benches/lane.py through signoff in run C: 128 bits compared from serial
bit 96, PRBS7 from the word generator on the IP's own clk312, the model's FFE codes and
the logic's duty codes found at a 50 % input, cap_sel set from cap_late (one read a
phase); transistors, the driver and pads extracted; the eye height is taken at the
centre of the widest run of error-free sampling phases, benches/lanemeas.py; cap reads:
cap_late at the step / cap_sel kept / cap_late at the third edge):

| run | errors / bits | eye height mVppd | eye width UI | energy pJ/bit | model eye mVppd (error %) | cap reads | latency ns | window1 / window3 ps | I-to-Q skew ps | codes pre/post, dcc I/Q | sim ns | CPU s deck / all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 128 | 205.2 | 0.875 | 24.61 | 209.9 (2.27) | 0/0/0 | 6.170 | 103.6 / 96.1 | 0.19 | 0/5, 35/35 | 34.786 | 1308.4 / 1545.7 |
| tt_sample_1 | 0 / 128 | 207.2 | 0.875 | 24.90 | 216.6 (4.56) | 0/0/0 | 6.177 | 100.6 / 98.4 | -0.48 | 0/5, 34/36 | 34.779 | 1332.9 / 1539.2 |
| tt_sample_2 | 0 / 128 | 208.8 | 0.891 | 25.14 | 210.1 (0.61) | 0/0/0 | 6.170 | 101.4 / 99.5 | -0.98 | 0/5, 34/38 | 35.184 | 1346.1 / 1554.0 |
| tt_sample_3 | 0 / 128 | 199.3 | 0.797 | 25.56 | 217.3 (9.01) | 0/0/0 | 6.177 | 103.6 / 97.1 | -1.22 | 0/5, 34/35 | 35.183 | 1353.7 / 1561.4 |
| tt_sample_4 | 0 / 128 | 201.6 | 0.859 | 24.37 | 209.0 (3.67) | 0/0/0 | 6.178 | 104.2 / 96.0 | -0.32 | 0/5, 33/35 | 35.179 | 1370.0 / 1576.7 |
| tt_sample_5 | 0 / 128 | 206.3 | 0.875 | 25.75 | 211.4 (2.45) | 0/0/0 | 6.171 | 101.6 / 97.4 | -1.24 | 0/5, 34/34 | 34.785 | 1019.2 / 1217.8 |
| ss_hot | 0 / 128 | 171.7 | 0.828 | 22.89 | 192.2 (11.97) | 1/1/1 | 6.239 | 102.9 / 96.9 | 0.16 | 1/5, 34/34 | 38.744 | 1290.5 / 1516.0 |
| ss_cold | 0 / 128 | 210.6 | 0.875 | 22.99 | 217.8 (3.46) | 1/1/1 | 6.232 | 103.3 / 95.9 | -0.35 | 0/5, 34/35 | 38.339 | 1592.4 / 1799.7 |
| ff_cold | 0 / 128 | 197.1 | 0.891 | 26.21 | 201.0 (1.99) | 0/0/0 | 6.392 | 102.9 / 96.8 | 0.12 | 0/5, 35/35 | 32.947 | 1432.8 / 1655.4 |

The carve windows 0 and 2 are 99.7 to 104.2 ps in every run (the lane prints all four).
At ss_hot and ss_cold cap_late read 1 with both phases (the second read comes 3.2 to 3.6
ns after the flip, about when cap_late follows it; the compare is clean with the phase
kept); the logic's sequencer would read each phase eight times (Limitations).

Far-end eyes of run C (each lane run writes eye.png in its run folder):

| tt | ss_hot |
|---|---|
| ![Far-end eye, lane, tt, run C](docs/plots/eye_lane_tt.png) | ![Far-end eye, lane, ss_hot, run C](docs/plots/eye_lane_ss_hot.png) |
| **ss_cold** | **ff_cold** |
| ![Far-end eye, lane, ss_cold, run C](docs/plots/eye_lane_ss_cold.png) | ![Far-end eye, lane, ff_cold, run C](docs/plots/eye_lane_ff_cold.png) |

Other plots: the channel's loss (docs/plots/channel_loss.png), the model's bathtub and
statistical eye at tt (docs/plots/bathtub.png, stateye.png; estimates from
`python3 benches/model.py --corner tt --plot docs/plots` on the extracted driver), the
duty training trace (docs/plots/duty_training.png), the return loss of the extracted
driver with its pads per corner (docs/plots/return_loss.png, run C's driver.toml rl runs,
tools/rl_plot.py), and the layouts of ffe_driver, pad_esd and the routed logic
(docs/plots/ffe_driver_layout.png, pad_esd_layout.png, logic_layout.png, the last from
run C's flow). The margin table is in docs/datasheet.md (Margins; tools/margins.py on run C).

## Commands

- `make lane` — the main job: the lane at the typical corner on transistors, with the
  drawn driver and pads extracted (the model's block runs and FFE codes, the duty flow
  with the logic in Icarus, then PRBS7 through pads and channel), printing errors, bits,
  eye height and width, energy per bit, the carve windows, the model's eye of the same
  bits and the CPU seconds, and writing the far-end eye to docs/plots/eye_lane_tt.png.
  It installs the Python packages it needs first (about 26 CPU minutes: 1,546 CPU s in run C).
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

Measured in run C (8 cores, one thread per ngspice run, `cpu_s` as each bench prints it):

| part of `make test` | runs | CPU s a run | CPU s in all |
|---|---|---|---|
| lane: model block runs, duty flow, lane deck (5 ps largest step, 32.9 to 38.7 ns simulated) | 9 | 1,218 to 1,800; the deck alone 1,019 to 1,592 | 13,966 |
| dcc (four corners and the tt samples, duty_in 45 and 55) | 18 | 132 to 202 | 2,924 |
| flow (2 threads) | 1 | 1,863 | 1,863 |
| model (block runs under KLU with the extracted driver) | 4 | 53 to 67 | 247 |
| nearend, rl, logic, faults, pytest, the build and signoff/driver.toml | | | the rest, about 900 |
| the whole `bash .ci/run` | 1 | | 19,929 (332 CPU minutes), 3,546 s of wall time |

Not met: 360 CPU s a lane run (1,218 to 1,800) and 150 CPU minutes for the whole `make
test` (about 330), nor 30 minutes of wall time on 8 cores (59 minutes); on a 2-core
machine the whole run would take about 170 minutes, over CI's 120
(docs/failures/lane-cost.md). The model's block runs, about 25 minutes each under Sparse
1.3 with the extracted driver, now take about a CPU minute (docs/failures/model-block-run-klu.md).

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
- deemph_min on the extracted driver is met with little margin: -0.080 / -0.081 / -0.087 / -0.040 dB against -0.1 .. 0.1 dB (signoff sim nearend while it was built), after carve_mux4's loads went to 60.5 ohm (4.8 mA, faster tap-input edges) and CCM to 1.75 pF; eleven attempts in docs/failures/driver-layout-deemph-min-extracted.md. The faster carve_mux4 costs about 1.8 pJ/bit. With the real carve_mux4 in front (benches/ffe_driver_tran.py) the same setting was last measured on the earlier cell (+0.13 to +0.26 dB on the schematic, docs/failures/driver-deemph-min-carve-edges.md); that bench's four runs on the extracted driver do not finish within its time limit (docs/failures/driver-tran-bench-cost.md), only its taps-off run at tt was made (+0.079 dB).
- Cost: one lane run costs far more than the 360 CPU s asked, and the whole `make test` more than 150 CPU minutes (see Cost; docs/failures/lane-cost.md: the XSPICE word generator, harmonic clocks, KLU, the decoder moved into the logic, rppd level-shift sinks; a 10 ps largest step stops in the driver's vgh unit, 7 ps in an extracted pair at ff_cold). What is left is the PSP evaluation of the CMOS serialiser's 960 MOS at a 5 ps largest step over 35 to 39 ns.
- Energy is over the 20 pJ/bit aimed at (the specification's limit, 28 pJ/bit, is met): the capture level, the duty detector's limiting stages, the accurate bias mirror and carve_mux4's output stages (about 4.7 mA each) added to it (docs/failures/lane-energy.md).
- The capture phase: eight of the twelve conditions (corner and vdd +-5 %) have figures, at least 131.5 ps of setup and 212.4 ps of hold (benches/capture_tran.py); tt with vdd 5 % low stopped ("timestep too small"), ss_hot and ss_cold with vdd 5 % high and ff_cold with vdd 5 % low were not run (docs/failures/capture-bench-cost.md). The sequencer now reads each phase N times (8 by default) and keeps the one with fewer late reads, flagging CAP_BOTH when both read late (docs/failures/capture-both-phases-late.md); the lane reads each phase once and keeps the second when the first read late, a shortened form of that rule (benches/lane.py's docstring).
- The lane starts from a supply ramp with every node at 0 V (`uic`): ngspice does not converge on the whole lane's DC operating point (docs/failures/lane-operating-point.md). The model's block runs find theirs under KLU with a start hint on the three bias lines (docs/failures/model-block-run-klu.md).
- Block headers were rerun against the present bias_gen (schematic, their own benches); two currents are off the figures the headers quoted before (cml_ser2 2.0 mA, cml_div2 3.34 mA: docs/failures/cml-ser2-div2-supply-figures.md), and bias_gen's start-up sense device sits in saturation by design (docs/failures/bias-startup-sense-vbc.md). Not rerun: cml_divrst's power sequence, ser_32to8 at corners other than tt, the retiming shifts at tt and ss_cold.
- The model's circuit fault (bias_ref_resistor_short) moves the model's rows, but signoff runs no stretch row under a fault; it is caught on swing (signoff/pending, the tool: row).

## Release readiness

On the clean clone of run C (commit 9320e37), after it: `signoff run signoff/driver.toml
--release` gave **SIGNOFF PASS** (DRC, LVS, pex, the row at four corners on the
extraction, the layout fault; 33 s of wall time), and `signoff run
signoff/quadcarve.toml --release` gave **SIGNOFF PASS** (every check run again, release
bars included; its table identical to run C's to the last digit; 3,855 s of wall time,
20,742 CPU s). Neither refused anything. What a release does not cover is in
Limitations: the lane's cost and CI's time (not rows of the specification), the one
tool: row on signoff/pending, and the figures that rest on schematics with estimated wire
loads for every block but the driver and pads.
