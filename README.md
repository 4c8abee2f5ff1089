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

{{RUN_INTRO}}

<!-- results table -->
<!-- end of results table -->

Per lane run (benches/lane.py through signoff in the same run: 128 bits compared from
serial bit 96, PRBS7 from the word generator on the IP's own clk312, the model's FFE
codes and the logic's duty codes found at a 50 % input, cap_sel set from cap_late as the
sequencer sets it; transistors, the driver and pads extracted; the eye height is taken at
the centre of the widest run of error-free sampling phases, benches/lanemeas.py; 128
bits prove no low error rate):

{{LANE_TABLE}}

{{DCC_TEXT}}

Far-end eyes of that run (each lane run writes eye.png in its run folder; copied here):

![Far-end eye, lane, tt](docs/plots/eye_lane_tt.png)
![Far-end eye, lane, ss_hot](docs/plots/eye_lane_ss_hot.png)
![Far-end eye, lane, ss_cold](docs/plots/eye_lane_ss_cold.png)
![Far-end eye, lane, ff_cold](docs/plots/eye_lane_ff_cold.png)

Other plots: the channel's loss (docs/plots/channel_loss.png), the model's bathtub and
statistical eye at tt (docs/plots/bathtub.png, stateye.png; estimates), the duty
training trace (docs/plots/duty_training.png), the return loss of the extracted driver
with its pads per corner (docs/plots/return_loss.png, from the same run), and the
layouts of ffe_driver, pad_esd and the routed logic (docs/plots/ffe_driver_layout.png,
pad_esd_layout.png, logic_layout.png). Every row's margin against its limit is in
docs/margins.md (tools/margins.py on the same run).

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

{{COST}}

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

{{LIMITS}}
