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
corrects the quarter-rate duty cycle with codes it finds, and takes its FFE codes
from a tap training: a far-end partner on the statistical-eye model (model/, fed
with the corner's transistor runs) asks the logic over a back-channel port to raise,
lower or hold each tap.

```
 word[63:0] ─► qc_logic ─ ser_d[31:0] @312.5 Mb/s ─► ser_32to8 (CMOS 2:1 tree) ─► 8 × 1.25 Gb/s ─► cmos2cml × 8
   registers, sequencer, PRBS7/15/31,                                                                  │
   duty loop, 64:32 stage        clk312, wclk ◄── cmos_div2 ×3 ◄── cml2cmos ◄── cml_div2 ◄─ I     cml_ser2 × 4 (HBT 2:1 @1.25 GHz)
        ▲ dcc_*_dec   │ dcc_i, dcc_q, ffe_pre, ffe_post                                            │ 4 × 2.5 Gb/s
 I, Q 2.5 GHz ─► clk_in ─► dcc_corr (I, Q) ─► clk_tree (cml_buf) ─► I, Q ─► retime_taps (CML latch chains)
        │                                          │                         │ pre / main / post × 4
        └─ strongarm ◄─ dcc_lpf ◄─ dcc_lim ◄─ carve clock pins carve_mux4 × 3 (windows = I·Q, Q·Ib, …)
 iref 50 uA ─► bias_gen ─► tail biases                                       │
                                                  ffe_driver (16 units, rppd) ─► pad_esd ─► txp/txn
```

## Results

**Run F**: `bash .ci/run` on a clean clone of commit 671ccb6 (2026-12-20; the commits
after it change only documents, plots, comments, the lane-table tool and one CPU-time helper moved into benches/spicekit.py), with an empty HOME, on this
machine (8 cores): pytest 693 passed; `signoff run signoff/driver.toml` **SIGNOFF
PASS** (DRC 0, LVS match for ffe_driver and pad_esd, pex, the return-loss row at four
corners on the extraction with the drawn wires' resistance, the layout fault caught);
`signoff run signoff/quadcarve.toml` **SIGNOFF PASS** (every row of the specification at
every corner and sample, the five faults caught); signoff/pending holds what is not met
or not built, each with its reason. The run took 2,887 s of wall time and 14,729 CPU s
(user and system of everything .ci/run ran, /usr/bin/time).

The figures are transistors except the model's: in every lane, nearend, rl and model
block run the drawn driver and pads are their extractions (signoff's capacitance
extraction with the drawn wires' resistance added, layout/wire_resistance.py: Magic's
resistance extraction does not serve this cell, the tool: row on signoff/pending) and
every other block its schematic with estimated wire loads (signoff labels such rows "on
the schematic" because some blocks are). Model figures are estimates of the
statistical-eye model fed with the corner's transistor block runs, assuming 2 mV rms
noise, 1 ps rms random jitter and the carve windows' deterministic jitter from the
corner's own clock-path run (dual-Dirac, 0.74 to 2.91 ps). 128 compared bits prove no
low error rate. The eye height is taken at the centre of the widest run of error-free
sampling phases, in the lane (benches/lanemeas.py) and in the model's eye of the lane's
bits alike (model_agreement); the model's statistical eye at 1e-12 takes its best
sampling phase (model/eye.py).

<!-- results table -->
<!-- written by tools/readme_table.py from run F: bash .ci/run on a clean clone of commit 671ccb6 (2026-12-20); do not edit by hand -->
| row | limit | worst | where | least to greatest | status | bench, netlist |
|---|---|---|---|---|---|---|
| prbs_errors_tt: PRBS7 at 10 Gb/s received error-free at the far end, typical corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits_tt: bits compared at the far end, typical corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| prbs_errors: PRBS7 at 10 Gb/s received error-free at the far end, every corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits: bits compared at the far end, every corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| eye_height: far-end eye height, differential peak-to-peak, FFE set, driver extracted (transistors) | at least 100 mVppd | 171.7 mVppd | ss_hot | 171.7 to 214.2 | met on the schematic | lane, schematic |
| eye_width: far-end eye width, FFE set, driver extracted (transistors) | at least 0.55 UI | 0.828 UI | ss_hot | 0.828 to 0.891 | met on the schematic | lane, schematic |
| prbs_errors_mismatch: PRBS7 error-free with device mismatch: latch and driver offsets move crossings (transistors) | at most 0 | 0 | tt sample 1 | 0 to 0 | met on the schematic | lane, schematic |
| eye_height_mismatch: far-end eye height with device mismatch (transistors) | at least 100 mVppd | 156.8 mVppd | tt sample 2 | 156.8 to 205.6 | met on the schematic | lane, schematic |
| energy: energy per bit from both supplies, clock buffers and dividers included (transistors) | at most 28 pJ/bit | 25.42 pJ/bit | tt | 25.42 to 25.42 | met on the schematic | lane, schematic |
| model_agreement: model against transistor far-end eye height, \|model - transistors\| / transistors | at most 20 % | 12.34 % | ss_hot | 1.15 to 12.34 | met on the schematic | lane, schematic |
| swing: near-end swing at the pads, FFE off, differential peak-to-peak (transistors) | at least 800 mVppd | 856.37 mVppd | ff_cold | 856.37 to 938.61 | met on the schematic | nearend, schematic |
| deemph_max: largest de-emphasis setting of the FFE (transistors) | at least 12 dB | 17.883 dB | ss_hot | 17.883 to 17.946 | met on the schematic | nearend, schematic |
| deemph_min: smallest de-emphasis setting, FFE taps off: 0 dB (transistors) | at least -0.1, at most 0.1 dB | -0.06574 dB | ss_hot | -0.06574 to -0.0079227 | met on the schematic | nearend, schematic |
| return_loss: differential return loss of the driver with pads, worst from 10 MHz to 5 GHz, extracted (transistors) | at least 8 dB | 9.3896 dB | ss_hot | 9.3896 to 11.214 | met | rl, configured |
| duty_error: quarter-rate I and Q duty error after correction, worst of the two, with the codes the logic found, from a start of 45 and 55 % (transistors) | at most 2 % | 0.72555 % | ss_hot duty_in=45 | 0.06005 to 0.72555 | met on the schematic | dcc, schematic |
| duty_error_mismatch: the same with device mismatch: the comparator's offset cancels by swapping its inputs (transistors) | at most 2 % | 0.61307 % | tt duty_in=45 sample 4 | 0.1341 to 0.61307 | met on the schematic | dcc, schematic |
| model_eye_1e12: model: eye height at BER 1e-12, 1 ps rms random jitter, 2 mV rms noise, 14 dB channel (estimate) | at least 40 mVppd | 149.2 mVppd | ff_cold | 149.2 to 160.8 | met on the schematic (stretch) | model, schematic |
| model_eye_18db: model: the eye is open (at least 1 mV) at BER 1e-12 over an 18 dB trace, same jitter and noise (estimate) | at least 1 mVppd | 85.32 mVppd | ff_cold | 85.32 to 93.59 | met on the schematic (stretch) | model, schematic |
| model_width_1ui: model: eye width at BER 1e-12, taps 1 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.64 UI | ss_hot | 0.64 to 0.67 | met on the schematic (stretch) | model, schematic |
| model_width_075ui: model: eye width at BER 1e-12, taps 0.75 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.68 UI | ss_hot | 0.68 to 0.71 | met on the schematic (stretch) | model, schematic |
| model_width_050ui: model: eye width at BER 1e-12, taps 0.5 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.63 UI | tt | 0.63 to 0.7 | met on the schematic (stretch) | model, schematic |
| train_loss: model: eye height at 1e-12 with the codes the logic trained, below that of the best codes of a full search, in % (estimate) | at most 3 % | 0 % | tt | 0 to 0 | met on the schematic | model, schematic |
| train_requests: coefficient-update requests from reset to the end of training, each decided on at least 127 bits | at most 200 | 6 | ss_hot | 5 to 6 | met on the schematic | model, schematic |
| logic_bench: self-checking logic bench, loops closed around the model: failed checks | at most 0 | 0 | tt | 0 to 0 | met | logic, configured |
| logic_calibration_timeout: a duty error beyond the DAC's range times out and is flagged (1 = flagged) | at least 1 | 1 | tt | 1 to 1 | met | logic, configured |
| logic_reset: outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 to 0 | met | logic, configured |
| flow_route: stock OpenROAD flow on the kit: violations left after detailed routing | at most 0 | 0 | tt | 0 to 0 | met | flow, configured |
| flow_antenna: stock OpenROAD flow on the kit: antenna violations after routing | at most 0 | 0 | tt | 0 to 0 | met | flow, configured |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing | at least 5 % | 5 % | tt | 5 to 5 | met | flow, configured |
| flow_setup_slow: worst setup slack at the slow corner, routed, 5 % derate | at least 0 ns | 0.1699 ns | tt | 0.1699 to 0.1699 | met | flow, configured |
| flow_hold_slow: worst hold slack at the slow corner, routed, 5 % derate | at least 0 ns | 0.1088 ns | tt | 0.1088 to 0.1088 | met | flow, configured |
| flow_setup_fast: worst setup slack at the fast corner, routed, 5 % derate | at least 0 ns | 0.7662 ns | tt | 0.7662 to 0.7662 | met | flow, configured |
| flow_hold_fast: worst hold slack at the fast corner, routed, 5 % derate | at least 0 ns | 0.1207 ns | tt | 0.1207 to 0.1207 | met | flow, configured |
| driver: driver_return_loss: differential return loss at the pads of the drawn driver with its pads, FFE off, worst from 10 MHz to 5 GHz, extracted | at least 8 dB | 9.3896 dB | ss_hot | 9.3896 to 11.214 | met | rl, layout |
<!-- end of results table -->

Per lane run (benches/lane.py through signoff in run F: the model's block runs, the tap
training through the real logic in Icarus (its codes drive the deck), the duty flow from
the corner's input duty (50 % tt and samples, 45 % ss_hot and ff_cold, 55 % ss_cold), the
capture run (eight reads of cap_late a phase, the sequencer's rule) and then one
transient of the whole transistor lane from power-up, the dividers released once the
bias lines have settled; 128 bits compared from the first full word at the
architecture's fixed latency; capture setup / hold at the CML capture edge; the carve
windows and the duty error they imply):

<!-- lane table -->
<!-- written by tools/lane_table.py from run F: bash .ci/run on a clean clone of commit 671ccb6 (2026-12-20); do not edit by hand -->
| run | errors / bits | eye height mVppd | eye width UI | energy pJ/bit | model eye mVppd (error %) | latency UI | capture setup / hold ps | cap_sel (late reads 0 / 1) | windows 0 / 1 / 2 / 3 ps | duty in %, window duty error % | codes pre/post, dcc I/Q | sim ns | CPU s deck / all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 128 | 205.7 | 0.891 | 25.42 | 208.0 (1.15) | 61.67 | 346 / 453 | 0 (0 / not read) | 100.2 / 101.1 / 100.2 / 98.5 | 50, 0.323 | 0/5, 33/33 | 31.4 | 769 / 1045 |
| tt_sample_1 | 0 / 128 | 205.6 | 0.844 | 25.99 | 211.4 (2.85) | 61.82 | 352 / 448 | 0 (0 / not read) | 100.5 / 97.4 / 101.0 / 101.1 | 50, 0.521 | 0/5, 32/31 | 31.4 | 786 / 1070 |
| tt_sample_2 | 0 / 128 | 156.8 | 0.719 | 25.52 | 198.3 (26.44) | 61.71 | 348 / 451 | 0 (0 / not read) | 95.9 / 100.7 / 103.5 / 99.9 | 50, 1.051 | 1/5, 31/39 | 31.4 | 788 / 1070 |
| tt_sample_3 | 0 / 128 | 175.7 | 0.797 | 26.82 | 197.2 (12.22) | 61.71 | 340 / 460 | 0 (0 / not read) | 100.7 / 102.3 / 98.6 / 98.4 | 50, 0.755 | 1/5, 34/32 | 31.4 | 777 / 1063 |
| tt_sample_4 | 0 / 128 | 200.8 | 0.828 | 25.41 | 205.8 (2.49) | 61.61 | 345 / 455 | 0 (0 / not read) | 98.6 / 101.2 / 101.3 / 99.0 | 50, 0.603 | 0/5, 30/34 | 31.4 | 786 / 1073 |
| tt_sample_5 | 0 / 128 | 187.4 | 0.781 | 25.85 | 211.3 (12.79) | 61.66 | 348 / 451 | 0 (0 / not read) | 100.3 / 95.6 / 100.5 / 103.6 | 50, 1.037 | 0/5, 32/28 | 31.4 | 755 / 981 |
| ss_hot | 0 / 128 | 171.7 | 0.828 | 23.58 | 192.9 (12.34) | 62.59 | 411 / 389 | 1 (8 / 0) | 99.4 / 101.4 / 101.4 / 97.8 | 45, 0.698 | 1/5, 47/48 | 34.2 | 761 / 1183 |
| ss_cold | 0 / 128 | 214.2 | 0.875 | 23.73 | 216.7 (1.15) | 62.15 | 396 / 404 | 1 (8 / 0) | 100.3 / 100.3 / 100.3 / 99.1 | 55, 0.163 | 0/5, 18/18 | 34.6 | 870 / 1359 |
| ff_cold | 0 / 128 | 194.9 | 0.875 | 27.10 | 197.3 (1.22) | 64.03 | 574 / 226 | 0 (0 / not read) | 100.1 / 100.8 / 100.1 / 98.9 | 45, 0.239 | 0/5, 52/52 | 31.2 | 890 / 1195 |
<!-- end of lane table -->

The model's eye of the lane's own bits agrees within 1.15 to 12.34 % at the corners
(the model_agreement row); in the mismatch samples 2, 3 and 5 it is 26.4, 12.2 and
12.8 % above the lane's, and their carve windows imply 1.05, 0.76 and 1.04 % of duty
error against the 0.13 to 0.61 % that the duty row gives for the same samples. The
likely cause, not traced: the duty flow's deck and the lane's deck draw the kit's
mismatch for different device lists from the same seed, so a sample's codes are found
on other devices than the lane's (docs/failures/lane-samples-duty-draw.md). No row
fails: eye_height_mismatch (at least 100 mVppd) is met at 156.8 mVppd. The tap training
chose the codes of every run; in sample 3 it found 1 / 5 where the full search took
0 / 6 in run E (`bash .ci/run` on a clean clone of commit 23f1506, before the training):
175.7 against 157.1 mVppd.

Far-end eyes of run F (each lane run writes eye.png in its run folder):

| tt | ss_hot |
|---|---|
| ![Far-end eye, lane, tt, run F](docs/plots/eye_lane_tt.png) | ![Far-end eye, lane, ss_hot, run F](docs/plots/eye_lane_ss_hot.png) |
| **ss_cold** | **ff_cold** |
| ![Far-end eye, lane, ss_cold, run F](docs/plots/eye_lane_ss_cold.png) | ![Far-end eye, lane, ff_cold, run F](docs/plots/eye_lane_ff_cold.png) |

Other plots: the channel's loss (docs/plots/channel_loss.png), the model's bathtub and
statistical eye at tt (docs/plots/bathtub.png, stateye.png; estimates from `python3
benches/model.py --corner tt --plot docs/plots` at commit 4644f09, transistor block runs
with the extracted driver), the tap training at each corner (docs/plots/tap_training.png,
run F's model runs, tools/train_plot.py), the duty loop's training trace
(docs/plots/duty_training.png, run F's dcc runs, tools/duty_plot.py), the return loss of
the extracted driver with its pads per corner (docs/plots/return_loss.png, run F's
driver.toml rl runs, tools/rl_plot.py), and the layouts of ffe_driver, pad_esd and the
routed logic (docs/plots/ffe_driver_layout.png, pad_esd_layout.png, logic_layout.png, the
last from run F's flow). The margin table is in docs/datasheet.md (Margins;
tools/margins.py on run F).

## Commands

- `make lane` — the main job: the lane at the typical corner on transistors, with the
  drawn driver and pads extracted (the model's block runs, the tap training through the
  logic in Icarus, the duty flow with the logic in Icarus, the capture run, then PRBS7
  through pads and channel), printing errors, bits, eye height and width, energy per
  bit, the carve windows and their duty, the model's eye of the same bits and the CPU
  seconds, and writing the far-end eye to docs/plots/eye_lane_tt.png. It installs the
  Python packages it needs first (about 17 CPU minutes: 1,045 CPU s in run F).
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

Measured in run F (8 cores, one thread per ngspice run, `cpu_s` as each bench prints
it):

| part of `make test` | runs | CPU s a run | CPU s in all |
|---|---|---|---|
| lane: model block runs, tap training, duty flow, capture run, lane deck (5 ps largest step, 31.2 to 34.6 ns simulated) | 9 | 981 to 1,359; the deck alone 755 to 890 | 10,039 |
| dcc (four corners and the tt samples, duty_in 45 and 55) | 18 | 47 to 68 | 997 |
| flow (2 threads) | 1 | 1,930 | 1,930 |
| model (block runs, clock path, tap training) | 4 | 105 to 125 | 470 |
| nearend, rl, logic, the five faults, pytest, the build and signoff/driver.toml | | | the rest, 1,293 |
| the whole `bash .ci/run` | 1 | | 14,729 (245 CPU minutes), 2,887 s of wall time |

Not met: 360 CPU s for a lane deck (`cpu_lane_s`) and 600 for the whole lane bench
(`cpu_s`), and 180 CPU minutes for the whole `make test` (docs/failures/lane-cost.md:
three recorded attempts, each with its figure; what is left is the PSP evaluation of the
CMOS serialiser and the capture level at a 5 ps largest step over 31 to 35 simulated ns,
about 25 CPU s a simulated ns). On a 2-core machine the whole run would take at least
123 minutes of wall time (its CPU seconds over two cores), over CI's 120.

## Where things are

| folder | what |
|---|---|
| cells/ | xschem leaf schematics, each with its topology and sizes in its header |
| spice/ | hand-written SPICE levels above the leaves (ser_32to8, cml_ser2, cml_div2, retime_taps, clk_tree, dcc_det, capture with its clock switch, qc_tx) |
| rtl/, tb/ | qc_logic in SystemVerilog (registers, sequencer, duty loop, tap-training port, PRBS7/15/31); its self-checking bench, the reset test, the duty-loop and tap-training harnesses (Icarus) |
| model/ | the statistical-eye model (NumPy) and the far-end training partner (model/partner.py) |
| channel/ | the channel builder (scikit-rf RLGC line with skin and dielectric loss and a connector step) and its passive SPICE export |
| benches/ | the sign-off benches (lane, model, dcc, logic, flow, nearend, rl, tappath), block benches and the measurement code |
| layout/ | the drawing scripts of ffe_driver and pad_esd, pad_esd's own extraction, the drawn wires' resistance, the merge of identical parallel units in ffe_driver's |
| flow/ | the logic's OpenROAD flow: script, config.mk, SDC, hooks |
| tools/ | the README's results and lane tables, the margin table, the return-loss, duty-trace and tap-training plots (from a sign-off run) |
| signoff/ | the two configurations, the copied limits, the pending list |
| tests/ | pytest: measurement code, channel, model, partner, logic, the lane deck; cases/, faults/ |
| docs/ | datasheet.md, architecture.md (levels, bias, timing, bit order, duty correction, tap training), plots/, failures/ |

## Benches

| bench | what it measures | run by |
|---|---|---|
| benches/lane.py | the model's block runs, the tap training and the logic's duty codes, the capture run, then PRBS7 errors and bits at the far end at the fixed latency, eye height and width, energy per bit, carve windows, their duty and I-to-Q skew, capture setup and hold, the model's eye of the same bits | signoff (`lane`), `make lane` |
| benches/model.py | per-tap far-end pulse responses from transistor block runs, the tap training through the real logic (train_requests, train_loss_pct), FFE codes on the model, the carve windows' deterministic jitter from the corner's clock path, eye at BER 1e-12 (14 dB, 18 dB, tap spacing 1, 0.75, 0.5 UI); `--min-eye-mv` for the model's fault | signoff (`model`), `make model` |
| benches/dcc.py | duty error at the carve clock pins after correction, from 45 and 55 %, with the codes the logic found (Icarus) on the transistor corrector and detector | signoff (`dcc`), `make dcc` |
| benches/logic.py | the logic bench's failures and checks, the calibration time-out flag, unknown outputs after reset | signoff (`logic`), `make logic` |
| benches/flow.py | the logic through the stock OpenROAD flow: route and antenna violations, derate on cells and nets, setup and hold slack at the slow and fast corners on the OpenRCX extraction, the clock periods from the final SDC, unconstrained endpoints | signoff (`flow`), `make flow` |
| benches/nearend.sp, rl.sp | near-end swing and de-emphasis; differential return loss 10 MHz to 5 GHz | signoff (`nearend`, `rl`) |
| benches/tappath.py | each tap path's cursor (delay, sign, weight per unit) against main at the near end, through the real retiming latches, carve_mux4 and the extracted driver | signoff (the fault pre_carve_main_copies), `python3 benches/tappath.py --corner C` |
| benches/capsel_flip.py | the shortest high and low time of ck1g, clk312 and wclk across flips of cap_sel while the clocks run | `python3 benches/capsel_flip.py --corner C` |
| benches/capture_run.py, capture_tran.py | the capture phase by the sequencer's rule; capture setup and hold with vdd +-5 % | capture_run inside the lane; `python3 benches/capture_tran.py --corner C --vdd-scale K` |
| benches/hbt_vbc_limit.py, ffe_driver_vbc.py, clkpath.py | the inner-junction VBC limit of the kit's HBTs; the driver's inner VBC at one-unit codes and long runs; the clock path's duty at the lane's loads | `python3 benches/hbt_vbc_limit.py --corner C`, `python3 benches/clkpath.py --corner C --duty-in D`; ffe_driver_vbc through `signoff sim signoff/driver.toml vbc --corner C` |
| benches/*_tran.py, *_op.py, *_ac.py | one block each: delays, levels, swing, VCE and inner VBC against the limits | `python3 benches/NAME.py --corner C` |
| channel/check.py | the SPICE channel's pulse against an FFT of its S21, passivity to 100 THz, a decaying response | `make channel`, tests |

## Limitations

- The lane's rows stand on transistors with the drawn driver and pads extracted (capacitance from signoff's extraction, the drawn wires' resistance added by the project's own script: Magic's resistance extraction leaves the driver's HBTs off their networks, the tool: row on signoff/pending) and every other block as its schematic with estimated wire loads; carve_mux4 is not drawn yet (carve_config on signoff/pending). The model rows are the statistical-eye model's estimates (2 mV rms noise, 1 ps rms random jitter, the windows' deterministic jitter). 128 compared bits prove no low error rate; ngspice's devices are silent in transient.
- The model's ISI record ends where no tap's tail reaches 0.1 % of the main cursor (61 to 66 UI over 14 dB); the eye still falls about 0.6 mV for each doubling of the record past that (docs/failures/model-isi-record-tail.md). The tap-spacing comparison: 1 UI gives the most height at every corner; 0.75 UI the most width at tt, ss_cold and ff_cold, 0.5 UI at ss_hot (the datasheet's table).
- Headroom: forward VBC at the inner base-collector junction is judged against the limit of docs/architecture.md; carve_mux4 and ffe_driver are under it at every corner, but cml_div2's own buffer pair and dcc_corr's first stage are over it at every corner and several npn13G2 pairs at ss_hot (inner_vbc_cells on signoff/pending, docs/failures/cml-inner-vbc-survey.md).
- Cost: see Cost. The lane deck (755 to 890 CPU s) and the lane bench (981 to 1,359 CPU s) exceed 360 and 600, and the whole `make test` 180 CPU minutes.
- Energy is over the 20 pJ/bit aimed at (the specification's limit, 28 pJ/bit, is 27.10 pJ/bit at ff_cold, 25.42 at tt): the clock path, carve_mux4's three output stages of about 4.7 mA, the capture level and the duty detector's limiting stages (docs/failures/lane-energy.md).
- Mismatch samples: the duty codes of a sample are found on the duty flow's deck, whose mismatch draw most likely differs from the lane deck's (not traced; see Results and docs/failures/lane-samples-duty-draw.md).
- The capture phase: with the glitch-free clock switch, tt was run (298.0 ps of setup, 430.8 of hold); the other seven conditions with figures were run with the static multiplexer it replaced (at least 131.5 ps of setup and 212.4 ps of hold); tt with vdd 5 % low stopped ("timestep too small"), ss_hot and ss_cold with vdd 5 % high and ff_cold with vdd 5 % low were not run (docs/failures/capture-bench-cost.md). The flip bench has not been run with a flip timed to make a first flop metastable, on an extraction or with vdd +-5 %.
- The lane starts from a supply ramp with every node at 0 V (`uic`): ngspice does not converge on the whole lane's DC operating point (docs/failures/lane-operating-point.md); at ss_hot and ss_cold the CML divider starts slowly after its release (cml_div2r_slow_start on signoff/pending).
- The duty loop's rounding takes the code above the zero when its band is narrower than one code (logic_dcc_rounding on signoff/pending; within the 2 % row).
- Tap training: the partner departs from plain sign-sign LMS (it keeps a move only if its own eye estimate does not fall, and stops when no tap asks for a change; docs/failures/partner-lms-rules.md); over the 18 dB trace 15 to 18 of 20 seeds reach the full search's best (not a row). The logic's training port is benched in Icarus (tb/), not as transistors.
- The model's circuit fault carve_window3_gate_phase is caught by a command on the model bench, since signoff runs no stretch row under a fault (the tool: row on signoff/pending).

## Release readiness

`signoff run --release` was not run on run F's clone (it repeats every check, about the
whole run's cost). What a release would still leave open is in Limitations and on
signoff/pending: the lane's cost and CI's time (not rows of the specification), the two
tool: rows, the inner-junction headroom of the CML cells, the undrawn carving
multiplexer, and the figures that rest on schematics with estimated wire loads for every
block but the driver and pads.
