# Quad-Carve

Quad-Carve is a 10 Gb/s NRZ transmitter IP on IHP SG13G2 for the host side of a
retimer in optical modules. It takes a 64-bit word at 156.25 MHz (as 32 bits at
312.5 MHz from its controller) and drives a differential current-mode signal
through 14 dB of loss at 5 GHz. Its technique is the quarter-rate pulse-carving
transmitter with a 3-tap FFE: each tap (pre, main, post) has its own HBT 4:1
multiplexer whose 1-UI windows are carved by ANDing adjacent quadrature phases,
and the taps sum in a segmented CML driver with rppd back-termination. HBT CML at
2.5 V handles every stage at 1.25 GHz and above, 1.2 V CMOS the slower
serialising and control. A SystemVerilog controller (qc_logic), clocked by the
macro's own divider chain from the I clock, brings it up: its bias enable `en` is
high in reset and out of it, so the clocks run once `rst_n` rises, and a CTRL write
starts the sequencer (clearing CTRL.EN later powers the macro down until the next
reset; docs/architecture.md, Bring-up and power-down). It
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

Input clocks: I and Q at 2.5 GHz, each of any duty from 45 to 55 % with the middle of
its high phase where a 50 % clock's would be (the middles of I's and Q's high phases
1 UI apart; equal duties with rising edges 1 UI apart, as the benches run, are that
case). The duty correctors bring each clock to 50 % but do not correct the phase
between I and Q: unequal duties with rising edges 1 UI apart make the carve windows
alternate long and short, and the far-end eye rows fail (docs/datasheet.md, Duty
correction at the lane's clocks).

## Results

**Run M**: `bash .ci/run` on a clean clone of commit 564c4e2 (2026-12-21), with an empty
HOME, on this machine (8 cores, nothing else running): rc 0, pytest 894 passed; `signoff
run signoff/carve.toml` **SIGNOFF OPEN** (DRC 0 and an LVS match for the drawn carve_mux4,
driver and pads, pex; the row carve_eye_width measured on the extracted carve_mux4 with its
wires' resistance at four corners, 0.98 to 0.99 UI, and open on signoff/pending because the
bench's clock buffers, retiming latches and bias_gen, which the row asks for, are not
drawn); `signoff run signoff/driver.toml` **SIGNOFF PASS** (the return-loss row at four
corners on the extraction with the drawn wires' resistance, the layout fault caught);
`signoff run signoff/quadcarve.toml` **SIGNOFF OPEN** (every row that is built met at every
corner and sample, the five faults caught, the lock checked; open: the three rows not built
yet, train_success, flow_drc and logic_gate_level, each on signoff/pending with its
reason). The configurations ran side by side (`make signoff`). The run took 1,666 s of
wall time and 10,070 CPU s (user and system of everything .ci/run ran, /usr/bin/time).
Against run L (eaa192f): qc_logic's `en` is high in reset and out of it, so the macro's
clocks run from reset (docs/architecture.md, Bring-up and power-down), and the logic bench
runs its clocks only while `en` is high (376 checks); the flow's slack moved with the
logic (slow setup +0.0304 ns against +0.0886); every other figure of the results, lane
and margin tables is the one run L printed, and the plots are the same but for their
labels and the logic's layout.

The figures are transistors except the model's: in every lane, nearend, rl, dcc and model
block run the drawn driver and pads are their extractions (signoff's capacitance
extraction with the drawn wires' resistance added, layout/wire_resistance.py: Magic's
resistance extraction does not serve this cell, the tool: row on signoff/pending), the
three carve_mux4 in the lane, model and dcc runs are signoff's extraction of the drawn cell with its drawn wires' resistance added (layout/carve_mux4_wires.py), every wire at its corner's temperature, and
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
<!-- written by tools/readme_table.py from run M: bash .ci/run on a clean clone of commit 564c4e2 (2026-12-21); do not edit by hand -->
| row | limit | worst | where | least to greatest | status | bench, netlist |
|---|---|---|---|---|---|---|
| prbs_errors_tt: PRBS7 at 10 Gb/s received error-free at the far end, typical corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits_tt: bits compared at the far end, typical corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| prbs_errors: PRBS7 at 10 Gb/s received error-free at the far end, every corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits: bits compared at the far end, every corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| eye_height: far-end eye height, differential peak-to-peak, FFE set, driver extracted (transistors) | at least 100 mVppd | 176.9 mVppd | ss_hot | 176.9 to 219.4 | met on the schematic | lane, schematic |
| eye_width: far-end eye width, FFE set, driver extracted (transistors) | at least 0.55 UI | 0.812 UI | ss_hot | 0.812 to 0.891 | met on the schematic | lane, schematic |
| prbs_errors_mismatch: PRBS7 error-free with device mismatch: latch and driver offsets move crossings (transistors) | at most 0 | 0 | tt sample 1 | 0 to 0 | met on the schematic | lane, schematic |
| eye_height_mismatch: far-end eye height with device mismatch (transistors) | at least 100 mVppd | 171 mVppd | tt sample 4 | 171 to 216.8 | met on the schematic | lane, schematic |
| energy: energy per bit from both supplies, clock buffers and dividers included (transistors) | at most 28 pJ/bit | 19.5 pJ/bit | tt | 19.5 to 19.5 | met on the schematic | lane, schematic |
| model_agreement: model against transistor far-end eye height, \|model - transistors\| / transistors | at most 20 % | 12.37 % | ss_hot | 2.81 to 12.37 | met on the schematic | lane, schematic |
| model_agreement_mismatch: the same with device mismatch: the model fed with the sample's own carve windows and block runs | at most 20 % | 12.86 % | tt sample 5 | 0.91 to 12.86 | met on the schematic | lane, schematic |
| swing: near-end swing at the pads, FFE off, differential peak-to-peak (transistors) | at least 800 mVppd | 853.59 mVppd | ff_cold | 853.59 to 945.54 | met on the schematic | nearend, schematic |
| deemph_max: largest de-emphasis setting of the FFE (transistors) | at least 12 dB | 17.627 dB | ss_hot | 17.627 to 18.102 | met on the schematic | nearend, schematic |
| deemph_min: smallest de-emphasis setting, FFE taps off: 0 dB (transistors) | at least -0.1, at most 0.1 dB | -0.078567 dB | ss_hot | -0.078567 to 0.033104 | met on the schematic | nearend, schematic |
| return_loss: differential return loss of the driver with pads, worst from 10 MHz to 5 GHz, extracted (transistors) | at least 8 dB | 9.4074 dB | ss_hot | 9.4074 to 11.284 | met | rl, configured |
| tx_transition_time: 20-80 % transition time at the pads, differential, slowest edge over at least 127 PRBS7 bits (transistors) | at most 40 ps | 23.687 ps | ss_hot | 18.214 to 23.687 | met on the schematic | nearend, schematic |
| tx_ac_common_mode: AC common-mode voltage at the pads, rms over at least 127 PRBS7 bits, the worse of FFE off and the largest de-emphasis setting (transistors) | at most 12 mV rms | 11.84 mV rms | ff_cold | 8.6485 to 11.84 | met on the schematic | nearend, schematic |
| duty_error: quarter-rate I and Q duty error after correction, worst of the two, with the codes the logic found, from a start of 45 and 55 % (transistors) | at most 2 % | 0.38282 % | tt duty_in=45 | 0.089184 to 0.38282 | met on the schematic | dcc, schematic |
| duty_error_mismatch: the same with device mismatch: the comparator's offset cancels by swapping its inputs (transistors) | at most 2 % | 0.4913 % | tt duty_in=45 sample 2 | 0.11453 to 0.4913 | met on the schematic | dcc, schematic |
| model_eye_1e12: model: eye height at BER 1e-12, 1 ps rms random jitter, 2 mV rms noise, 14 dB channel (estimate) | at least 40 mVppd | 142.3 mVppd | ff_cold | 142.3 to 157.8 | met on the schematic (stretch) | model, schematic |
| model_eye_18db: model: the eye is open (at least 1 mV) at BER 1e-12 over an 18 dB trace, same jitter and noise (estimate) | at least 1 mVppd | 79.53 mVppd | ff_cold | 79.53 to 89.44 | met on the schematic (stretch) | model, schematic |
| model_width_1ui: model: eye width at BER 1e-12, taps 1 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.64 UI | ss_hot | 0.64 to 0.66 | met on the schematic (stretch) | model, schematic |
| model_width_075ui: model: eye width at BER 1e-12, taps 0.75 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.69 UI | tt | 0.69 to 0.7 | met on the schematic (stretch) | model, schematic |
| model_width_050ui: model: eye width at BER 1e-12, taps 0.5 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.64 UI | ff_cold | 0.64 to 0.66 | met on the schematic (stretch) | model, schematic |
| train_loss: model: eye height at 1e-12 with the codes the logic trained, below that of the best codes of a full search, in % (estimate) | at most 3 % | 0 % | tt | 0 to 0 | met on the schematic | model, schematic |
| train_requests: coefficient-update requests from reset to the end of training, each decided on at least 127 bits | at most 200 | 7 | tt | 5 to 7 | met on the schematic | model, schematic |
| train_success: model: share of trainings, from every initialise code and the preset that the protocol allows and five partner seeds, that end within 3 % of the full search's best eye at 1e-12 (estimate) | at least 90 % |  |  |  | not measured | model, - |
| logic_bench: self-checking logic bench, loops closed around the model: failed checks | at most 0 | 0 | tt | 0 to 0 | met | logic, configured |
| logic_calibration_timeout: a duty error beyond the DAC's range times out and is flagged (1 = flagged) | at least 1 | 1 | tt | 1 to 1 | met | logic, configured |
| logic_reset: outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 to 0 | met | logic, configured |
| flow_route: stock OpenROAD flow on the kit: violations left after detailed routing | at most 0 | 0 | tt | 0 to 0 | met | flow, configured |
| flow_antenna: stock OpenROAD flow on the kit: antenna violations after routing | at most 0 | 0 | tt | 0 to 0 | met | flow, configured |
| flow_drc: the routed logic's final GDS in the kit's KLayout rule deck: violations | at most 0 |  |  |  | not measured | flow, - |
| logic_gate_level: the logic bench's cases on the routed netlist in Icarus with the kit's cell models: failed checks | at most 0 |  |  |  | not measured | flow, - |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing | at least 5 % | 5 % | tt | 5 to 5 | met | flow, configured |
| flow_setup_slow: worst setup slack at the slow corner, routed, 5 % derate | at least 0 ns | 0.0304 ns | tt | 0.0304 to 0.0304 | met | flow, configured |
| flow_hold_slow: worst hold slack at the slow corner, routed, 5 % derate | at least 0 ns | 0.1142 ns | tt | 0.1142 to 0.1142 | met | flow, configured |
| flow_setup_fast: worst setup slack at the fast corner, routed, 5 % derate | at least 0 ns | 0.7779 ns | tt | 0.7779 to 0.7779 | met | flow, configured |
| flow_hold_fast: worst hold slack at the fast corner, routed, 5 % derate | at least 0 ns | 0.1111 ns | tt | 0.1111 to 0.1111 | met | flow, configured |
| driver: driver_return_loss: differential return loss at the pads of the drawn driver with its pads, FFE off, worst from 10 MHz to 5 GHz, extracted | at least 8 dB | 9.4074 dB | ss_hot | 9.4074 to 11.284 | met | rl, layout |
| carve: carve_eye_width: eye width at the output of the drawn carve_mux4, 10 Gb/s PRBS7, error-free over at least 127 bits, extracted (transistors) | at least 0.9 UI | 0.98 UI | tt | 0.98 to 0.99 | met on the schematic | carve, schematic |
<!-- end of results table -->

Per lane run (benches/lane.py through signoff in run M: the model's block runs, the tap
training through the real logic in Icarus (its codes drive the deck), the duty flow from
the corner's input duty (50 % tt and samples, 45 % ss_hot and ff_cold, 55 % ss_cold), the
capture run (eight reads of cap_late a phase, the sequencer's rule) and then one
transient of the whole transistor lane from power-up, the dividers released once the
bias lines have settled; 128 bits compared from the first full word at the
architecture's fixed latency; capture setup / hold at the CML capture edge; the carve
windows and the duty error they imply):

<!-- lane table -->
<!-- written by tools/lane_table.py from run M: bash .ci/run on a clean clone of commit 564c4e2 (2026-12-21); do not edit by hand -->
| run | errors / bits | eye height mVppd | eye width UI | energy pJ/bit | model eye mVppd (error %) | latency UI | capture setup / hold ps | cap_sel (late reads 0 / 1) | windows 0 / 1 / 2 / 3 ps | duty in %, window duty error % | I / Q duty % at the clock pins; at the main carve_mux4's gates | codes pre/post, dcc I/Q | sim ns | CPU s deck / all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 128 | 212.5 | 0.891 | 19.50 | 204.5 (3.74) | 61.77 | 403 / 397 | 0 (0 / not read) | 100.0 / 101.3 / 100.1 / 98.6 | 50, 0.351 | 50.33 / 50.35; 50.33 / 50.41 | 0/5, 33/33 | 30.5 | 414 / 600 |
| tt_sample_1 | 0 / 128 | 216.8 | 0.859 | 20.26 | 211.9 (2.24) | 61.79 | 407 / 393 | 0 (0 / not read) | 99.2 / 100.0 / 100.1 / 100.6 | 50, 0.192 | 49.81 / 50.03; 50.28 / 51.41 | 0/5, 30/29 | 29.7 | 408 / 597 |
| tt_sample_2 | 0 / 128 | 195.0 | 0.828 | 18.69 | 202.9 (4.05) | 61.80 | 410 / 390 | 0 (0 / not read) | 101.1 / 100.3 / 98.5 / 100.2 | 50, 0.329 | 50.33 / 49.69; 50.35 / 49.74 | 0/5, 29/30 | 30.5 | 406 / 587 |
| tt_sample_3 | 0 / 128 | 209.7 | 0.812 | 19.95 | 211.6 (0.91) | 61.79 | 404 / 396 | 0 (0 / not read) | 99.4 / 100.7 / 100.5 / 99.4 | 50, 0.290 | 50.03 / 50.29; 50.06 / 49.70 | 0/5, 34/34 | 29.7 | 407 / 584 |
| tt_sample_4 | 0 / 128 | 171.0 | 0.781 | 20.84 | 179.4 (4.90) | 61.83 | 405 / 395 | 0 (0 / not read) | 99.5 / 100.0 / 99.5 / 101.0 | 50, 0.139 | 49.86 / 49.87; 49.99 / 51.12 | 1/5, 31/35 | 30.5 | 411 / 594 |
| tt_sample_5 | 0 / 128 | 189.2 | 0.750 | 19.21 | 213.5 (12.86) | 61.83 | 410 / 390 | 0 (0 / not read) | 101.5 / 99.5 / 99.3 / 99.6 | 50, 0.292 | 50.26 / 49.71; 50.07 / 48.26 | 0/5, 38/32 | 29.7 | 423 / 617 |
| ss_hot | 0 / 128 | 176.9 | 0.812 | 19.45 | 198.7 (12.37) | 62.25 | 486 / 314 | 1 (8 / 0) | 100.0 / 100.7 / 100.3 / 98.9 | 45, 0.260 | 50.19 / 50.26; 50.11 / 50.18 | 1/5, 47/47 | 30.4 | 366 / 642 |
| ss_cold | 0 / 128 | 219.4 | 0.891 | 18.23 | 213.2 (2.81) | 61.76 | 462 / 338 | 1 (8 / 0) | 99.9 / 100.6 / 100.1 / 99.4 | 55, 0.176 | 50.12 / 50.18; 50.24 / 50.31 | 0/5, 18/18 | 31.3 | 459 / 755 |
| ff_cold | 0 / 128 | 201.0 | 0.859 | 20.80 | 194.0 (3.45) | 63.98 | 609 / 191 | 0 (0 / not read) | 99.5 / 100.3 / 100.9 / 99.4 | 45, 0.294 | 49.94 / 50.29; 49.87 / 50.28 | 0/5, 51/52 | 29.4 | 468 / 661 |
<!-- end of lane table -->

The model's eye of the lane's own bits agrees within 2.81 to 12.37 % at the corners
(the model_agreement row) and within 0.91 to 12.86 % in the mismatch samples. The duty
flow finds each sample's codes on the lane's own device instances (the same mismatch
draw): the lane's I and Q duty at the clock pins is within 0.35 % of 50 % in every sample
(the duty row's figure for the same samples: 0.11 to 0.49 %), and the windows spread 98.5
to 101.5 ps. At the main carve_mux4's gates (its window nets) the Q duty of samples 1, 4
and 5 is 51.41, 51.12 and 48.26 %: the gates' own mismatch, which the loop, sensing the
clocks at the carve pins, does not see. No row fails: eye_height_mismatch (at least 100
mVppd) is met at 171.0 mVppd. The far end the lane compares is the channel driven by the
deck's pad voltages (benches/farend.py; docs/failures/lane-far-end-replay.md): tt gives
212.5 mVppd at a latency of 61.77 UI (run I, before the switch and wire changes: 214.0
mVppd, 61.76 UI).

Far-end eyes of run M (each lane run writes eye.png in its run folder):

| tt | ss_hot |
|---|---|
| ![Far-end eye, lane, tt, run M](docs/plots/eye_lane_tt.png) | ![Far-end eye, lane, ss_hot, run M](docs/plots/eye_lane_ss_hot.png) |
| **ss_cold** | **ff_cold** |
| ![Far-end eye, lane, ss_cold, run M](docs/plots/eye_lane_ss_cold.png) | ![Far-end eye, lane, ff_cold, run M](docs/plots/eye_lane_ff_cold.png) |

Other plots: the channel's loss (docs/plots/channel_loss.png), the model's bathtub and
statistical eye at tt (docs/plots/bathtub.png, stateye.png; estimates from `python3
benches/model.py --corner tt --plot docs/plots` at commit 4644f09, transistor block runs
with the extracted driver), the tap training at each corner (docs/plots/tap_training.png,
run M's model runs, tools/train_plot.py), the duty loop's training trace
(docs/plots/duty_training.png, run M's dcc runs, tools/duty_plot.py), the return loss of
the extracted driver with its pads per corner (docs/plots/return_loss.png, run M's
driver.toml rl runs, tools/rl_plot.py), and the layouts of ffe_driver, pad_esd and the
routed logic (docs/plots/ffe_driver_layout.png, pad_esd_layout.png, logic_layout.png, the
last from run M's flow). The margin table is in docs/datasheet.md (Margins;
tools/margins.py on run M).

## Commands

- `make lane` — the main job: the lane at the typical corner on transistors, with the
  drawn driver and pads extracted (the model's block runs, the tap training through the
  logic in Icarus, the duty flow with the logic in Icarus, the capture run, then PRBS7
  through pads and channel), printing errors, bits, eye height and width, energy per
  bit, the carve windows and their duty, the model's eye of the same bits and the CPU
  seconds, and writing the far-end eye to docs/plots/eye_lane_tt.png. It installs the
  Python packages it needs first (about 10 to 20 CPU minutes: 600 CPU s for the tt lane in run M, 1,240 in run L).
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

Measured in run M (8 cores, the three configurations side by side, so up to 12 runs
shared the 8 cores in the first minutes; one thread per ngspice run; `cpu_s` as each
bench prints it):

| part of `make test` | runs | CPU s a run | CPU s in all |
|---|---|---|---|
| lane: model block runs, tap training, duty flow, capture run, lane deck (5 ps largest step, 29.4 to 31.3 ns simulated) | 9 | 584 to 755; the deck alone (`cpu_lane_s`) 366 to 468 | 5,637 |
| dcc (four corners and the tt samples, duty_in 45 and 55) | 18 | 60 to 100 | 1,293 |
| flow (2 threads) | 1 | 694 | 694 |
| model (block runs, clock path, tap training) | 4 | 122 to 140 | 524 |
| carve (signoff/carve.toml, four corners) | 4 | 136 to 177 | 635 |
| nearend (two ngspice runs a corner, 4 ps largest step, 24.1 and 17.9 ns simulated) | 4 | 80 to 95 | 346 |
| rl, logic, the six faults (the bias fault's nearend at four corners among them), pytest, the build, DRC, LVS and extraction | | | the rest, 941 |
| the whole `bash .ci/run` | 1 | | 10,070 (168 CPU minutes), 1,666 s of wall time |

Against run L (21,587 CPU s, 3,713 s of wall time): the benches' circuits and decks are
the same and print the same figures; every simulation took about half the CPU seconds
(the tt lane 600 against 1,240, its deck 414 against 809) on the same decks, so the
difference lies with the machines the two runs had (their speed or load, not measured
here). The flow, whose RTL changed, took 694 against 1,429 CPU s.

Against the aims, in run M on this machine: 480 CPU s for a lane deck (`cpu_lane_s`) met
(468 at most), 700 for the whole lane bench (`cpu_s`) not met at ss_cold (755; the other
eight 584 to 661), 180 CPU minutes for the whole `make test` met (168) and 45 minutes of
wall time met (28), 900 CPU s for the flow met (694). In run L, on the machine it ran on,
none of these was met (docs/failures/lane-cost.md and flow-cost.md: three recorded
attempts each, with their figures; what is left in the lane is the device evaluation of
about 1,100 MOS and the HBTs at a 5 ps largest step over 29 to 31 simulated ns, 7.9 ns of
it the power-up before the release). On a 2-core machine like this one the whole run would
take about 84 minutes of wall time (its CPU seconds over two cores), under CI's 120; on
one like run L's, about 180, over it. A 2-core machine was not run.

## Where things are

| folder | what |
|---|---|
| cells/ | xschem leaf schematics, each with its topology and sizes in its header |
| spice/ | hand-written SPICE levels above the leaves (ser_32to8, cml_ser2, cml_div2, retime_taps, clk_tree, dcc_det, capture with its clock switch, qc_tx) |
| rtl/, tb/ | qc_logic in SystemVerilog (registers, sequencer, duty loop, tap-training port, PRBS7/15/31); its self-checking bench, the reset test, the duty-loop and tap-training harnesses (Icarus) |
| model/ | the statistical-eye model (NumPy) and the far-end training partner (model/partner.py) |
| channel/ | the channel builder (scikit-rf RLGC line with skin and dielectric loss and a connector step) and its passive SPICE export |
| benches/ | the sign-off benches (lane, model, dcc, logic, flow, nearend, rl, tappath), the power-up bench, block benches and the measurement code (the far-end replay among it) |
| layout/ | the drawing scripts of ffe_driver, pad_esd and carve_mux4, pad_esd's own extraction, the drawn wires' resistance, the merge of identical parallel units in ffe_driver's, the reduction of the drawn blocks' extractions (reduce_pex.py); the drawn wires' tables of ffe_driver and carve_mux4 (ffe_driver_wires.py, carve_mux4_wires.py) and the via-joint counter of the two-cut tests (via_joints.py) |
| flow/ | the logic's OpenROAD flow: script, config.mk, SDC, hooks |
| tools/ | the README's results and lane tables, the margin table, the return-loss, duty-trace and tap-training plots (from a sign-off run) |
| signoff/ | the three configurations (quadcarve, driver, carve), the copied limits, the pending list |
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
| benches/nearend.py, rl.sp | the driver settled at its pads: swing, de-emphasis, droop over 31 symbols, 20-80 % edges, AC common mode, crossing jitter; differential return loss 10 MHz to 5 GHz | signoff (`nearend`, `rl`) |
| benches/carve.py | the drawn carve_mux4 (its extraction) as the main tap at 10 Gb/s, clocked through the clock tree, fed by retiming latches, loaded by the extracted driver and pads: errors, bits, eye width and height, the four windows | signoff (`carve`, signoff/carve.toml) |
| benches/tappath.py | each tap path's cursor (delay, sign, weight per unit) against main at the near end, through the real retiming latches, carve_mux4 and the extracted driver | signoff (the fault pre_carve_main_copies), `python3 benches/tappath.py --corner C` |
| benches/power_up.py | the lane's own deck from the supplies' ramp to a few ns after the release: each bias line's settling to 2 % of its settled value, the held divider's state and inner VBC, the first clk312 and wclk edges and their counts after the release | `python3 benches/power_up.py --corner C [--t-rel NS]` |
| benches/farend.py | the far end from the channel driven by the lane's pad voltages (the lane's far end), checked against the deck's own | inside the lane |
| benches/txmeas.py | the transmitter's 20-80 % transition times (between each edge's own bit levels), AC common-mode rms and crossing jitter at the pads | inside nearend |
| benches/capsel_flip.py | the shortest high and low time of ck1g, clk312 and wclk across flips of cap_sel while the clocks run | `python3 benches/capsel_flip.py --corner C` |
| benches/capture_run.py, capture_tran.py | the capture phase by the sequencer's rule; capture setup and hold with vdd +-5 % | capture_run inside the lane; `python3 benches/capture_tran.py --corner C --vdd-scale K` |
| benches/hbt_vbc_limit.py, ffe_driver_vbc.py, clkpath.py | the inner-junction VBC limit of the kit's HBTs; the driver's inner VBC at one-unit codes and long runs; the clock path's duty at the lane's loads | `python3 benches/hbt_vbc_limit.py --corner C`, `python3 benches/clkpath.py --corner C --duty-in D`; ffe_driver_vbc through `signoff sim signoff/driver.toml vbc --corner C` |
| benches/*_tran.py, *_op.py, *_ac.py | one block each: delays, levels, swing, VCE and inner VBC against the limits | `python3 benches/NAME.py --corner C` |
| channel/check.py | the SPICE channel's pulse against an FFT of its S21, passivity to 100 THz, a decaying response | `make channel`, tests |

## Limitations

- The lane's rows stand on transistors with the drawn driver and pads extracted (capacitance from signoff's extraction, the drawn wires' resistance added by the project's own script: Magic's resistance extraction leaves the driver's HBTs off their networks, the tool: row on signoff/pending), the three carve_mux4 as the extraction of the drawn cell (capacitance from signoff's extraction, the drawn wires' resistance added by layout/wire_resistance.py from layout/carve_mux4_wires.py: Magic's resistance extraction leaves its HBTs off the wire networks too, carve_mux4_rc on signoff/pending); every drawn wire at its corner's temperature (the kit's parasitic-wire temperature coefficient), both reduced by layout/reduce_pex.py (floating rppd-body nodes folded exactly, capacitors under 0.1 fF moved to vss; 92.7 and 95.0 % of Magic's capacitance kept; docs/datasheet.md, Reduced extractions), and every other block as its schematic with estimated wire loads. The far end the lane compares is the channel driven by the deck's pad voltages (benches/farend.py): at the lane's Newton tolerances it reads about 4 mV more eye than the deck's own far end, which carries the iteration's error (docs/failures/lane-far-end-replay.md). The drawn carving multiplexer's own row (signoff/carve.toml) stays open until its bench's neighbours (cml_buf, cml_latch, bias_gen) are drawn (carve:spec:carve_eye_width on signoff/pending). The model rows are the statistical-eye model's estimates (2 mV rms noise, 1 ps rms random jitter, the windows' deterministic jitter). 128 compared bits prove no low error rate; ngspice's devices are silent in transient.
- The model's ISI record ends where no tap's tail reaches 0.1 % of the main cursor (61 to 66 UI over 14 dB); the eye still falls about 0.6 mV for each doubling of the record past that (docs/failures/model-isi-record-tail.md). The tap-spacing comparison: 1 UI gives the most height at every corner; 0.75 UI the most width at tt, ss_cold and ff_cold, 0.5 UI at ss_hot (the datasheet's table).
- The near end (benches/nearend.py) is read settled, from a balanced start after 50 bits of PRBS7, into the reference load of 50 ohm per side (the far end's 180 fF sits behind the channel, in the lane). The driver's level shift still leaves a shelf at ss_hot: the run level moves 2.14 % over 31 symbols there and deemph_min is -0.079 dB (the row's 0.1 dB met at every corner; driver_level_shift_shelf on signoff/pending; docs/failures/driver-nearend-settling.md, with the nineteen settings tried: a flatter level shift widens deemph_min's spread over the corners past the row). The tap inputs are L1 sources with 25 ps edges behind carve_mux4's output resistance, not three carve_mux4.
- Headroom: forward VBC at the inner base-collector junction is judged against the limit of docs/architecture.md; carve_mux4 and ffe_driver are under it at every corner, but cml_div2's own buffer pair and dcc_corr's first stage are over it at every corner and several npn13G2 pairs at ss_hot (inner_vbc_cells on signoff/pending, docs/failures/cml-inner-vbc-survey.md).
- Cost: see Cost. The lane deck (738 to 919 CPU s) and the lane bench (1,186 to 1,558 CPU s) exceed 480 and 700, the whole `make test` (360 CPU minutes, 62 minutes of wall time on 8 cores) 180 CPU minutes and 45 minutes, the flow (1,429 CPU s) 900.
- Energy: 19.50 pJ/bit at tt in run M, as in run L (20.80 at ff_cold, up to 20.84 in the tt samples, where the training turns the pre tap on in sample 4; the specification's limit is 28), under the 20 aimed at (docs/datasheet.md, Energy per bit; docs/failures/lane-energy.md). The pre and post carve_mux4 are off at code 0 and the two detectors after their bring-up steps; a lane run while a code changes from 0 was not run.
- Mismatch samples: the duty flow finds a sample's codes on the same device instances as the lane's deck (the same mismatch draw: qc_tx lists the detector, bias, clock path and carve multiplexers first, the duty decks hold them in that order and check it), with every HBT starting cold as in the lane (docs/failures/lane-samples-duty-draw.md).
- The capture phase: with the glitch-free clock switch, tt was run (298.0 ps of setup, 430.8 of hold); the other seven conditions with figures were run with the static multiplexer it replaced (at least 131.5 ps of setup and 212.4 ps of hold); tt with vdd 5 % low stopped ("timestep too small"), ss_hot and ss_cold with vdd 5 % high and ff_cold with vdd 5 % low were not run (docs/failures/capture-bench-cost.md). The flip bench has not been run with a flip timed to make a first flop metastable, on an extraction or with vdd +-5 %.
- The lane starts from a supply ramp with every node at 0 V (`uic`): ngspice does not converge on the whole lane's DC operating point (docs/failures/lane-operating-point.md). The held divider starts on the first rising crossing of I after the release at every corner; the bias lines settle within 2 % 5.5 to 9.9 ns after the ramp, not the 3 ns aimed at (the driver's start-up load; docs/failures/bias-gen-start-handover.md with the attempts, lane-driver-start-load.md), so the release stays at 7.868 ns; at ss_hot the held master's state is 0.234 V against the 0.25 V aimed at, and the CMOS chain's first clk312 edge takes one of two ck1g edges 0.8 ns apart (divider_first_edge_cmos on signoff/pending; docs/datasheet.md, Start-up and wake).
- The duty loop's rounding takes the code above the zero when its band is narrower than one code (logic_dcc_rounding on signoff/pending; within the 2 % row).
- Tap training: the partner departs from plain sign-sign LMS (it keeps a move only if its own eye estimate does not fall, and stops when no tap asks for a change; docs/failures/partner-lms-rules.md); over the 18 dB trace 15 to 18 of 20 seeds reach the full search's best (not a row). The logic's training port is benched in Icarus (tb/), not as transistors.
- The model's circuit fault carve_window3_gate_phase is caught by a command fault on the model bench (`python3 benches/model.py --corner tt --min-eye-mv 40`, which must print "model eye below 40 mVppd" on the patched copy: the form `signoff help project` gives a project's own test), since the row it breaks, model_eye_1e12, is a stretch row, which is printed and gates nothing (`signoff help spec`).

## Release readiness

Not signed off: quadcarve is SIGNOFF OPEN in run M on the three rows of the specification
that are not built yet (train_success, flow_drc, logic_gate_level), and carve on its own
row. `signoff run --release` was not run on run M's clone (it repeats every check, about
the whole run's cost). What a release would still leave open is in Limitations and on
signoff/pending: those rows, the driver's level-shift shelf at ss_hot (2.14 % over 31
symbols, deemph_min -0.079 dB there against the row's -0.1: met, with its attempts at
flattening it recorded: driver_level_shift_shelf), the lane's cost and CI's time (not rows
of the specification), the tool: rows ffe_driver_rc and carve_mux4_rc, the inner-junction
headroom of the CML cells, the undrawn cml_buf, cml_latch and bias_gen with their own new
rows, and the figures that rest on schematics with estimated wire loads for every block
but the driver, the pads and carve_mux4.
