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

The tables below come from one whole sign-off run: `bash .ci/run` on a clean clone of
commit 0a5fba3 (2026-12-19; the commits after it change only the pending list and
documents), signoff's spec/table.md of that run with the row names and benches added.
Every figure is from schematic netlists of every leaf (transistors, estimated wire
loads); nothing is extracted yet, so the rows whose limit asks for the extracted
driver are met on the schematic only (signoff/pending, layout_ffe_driver). Model rows
are estimates of the statistical-eye model fed with that corner's transistor block
runs, assuming 2 mV rms noise and 1 ps rms random jitter. signoff's verdict on that
run: SIGNOFF OPEN for signoff/driver.toml; for signoff/quadcarve.toml SIGNOFF FAIL,
because the ff_cold lane stopped with a time-step failure that the pending list of
that commit did not name yet. A second whole `bash .ci/run` on a clean clone of
commit 5537a48, which names it, gave the same figures (the ff_cold stop too) and
SIGNOFF OPEN for both configurations (26 minutes of wall time, 163 CPU minutes);
nothing is signed off while rows stand on the pending list.

| row | limit | worst | where | least to greatest | status | bench, netlist |
|---|---|---|---|---|---|---|
| prbs_errors_tt: PRBS7 at 10 Gb/s received error-free at the far end, typical corner (transistors) | at most 0 | 0 | tt | 0 to 0 | met on the schematic | lane, schematic |
| prbs_bits_tt: bits compared at the far end, typical corner: at least one whole PRBS7 period (transistors) | at least 127 | 128 | tt | 128 to 128 | met on the schematic | lane, schematic |
| prbs_errors: PRBS7 at 10 Gb/s received error-free at the far end, every corner (transistors) | at most 0 |  |  |  | not measured | lane, schematic |
| prbs_bits: bits compared at the far end, every corner: at least one whole PRBS7 period (transistors) | at least 127 |  |  |  | not measured | lane, schematic |
| eye_height: far-end eye height, differential peak-to-peak, FFE set, driver extracted (transistors) | at least 100 mVppd |  |  |  | not measured | lane, schematic |
| eye_width: far-end eye width, FFE set, driver extracted (transistors) | at least 0.55 UI |  |  |  | not measured | lane, schematic |
| prbs_errors_mismatch: PRBS7 error-free with device mismatch: latch and driver offsets move crossings (transistors) | at most 0 | 0 | tt sample 1 | 0 to 0 | met on the schematic | lane, schematic |
| eye_height_mismatch: far-end eye height with device mismatch (transistors) | at least 100 mVppd | 195.7 mVppd | tt sample 4 | 195.7 to 207.7 | met on the schematic | lane, schematic |
| energy: energy per bit from both supplies, clock buffers and dividers included (transistors) | at most 28 pJ/bit | 20.9 pJ/bit | tt | 20.9 to 20.9 | met on the schematic | lane, schematic |
| model_agreement: model against transistor far-end eye height, \|model - transistors\| / transistors | at most 20 % |  |  |  | not measured | lane, schematic |
| swing: near-end swing at the pads, FFE off, differential peak-to-peak (transistors) | at least 800 mVppd | 849.57 mVppd | ff_cold | 849.57 to 918.56 | met on the schematic | nearend, schematic |
| deemph_max: largest de-emphasis setting of the FFE (transistors) | at least 12 dB | 18.1 dB | ff_cold | 18.1 to 18.122 | met on the schematic | nearend, schematic |
| deemph_min: smallest de-emphasis setting, FFE taps off: 0 dB (transistors) | at least -0.1, at most 0.1 dB | -0.095165 dB | ss_hot | -0.095165 to -0.044318 | met on the schematic | nearend, schematic |
| return_loss: differential return loss of the driver with pads, worst from 10 MHz to 5 GHz, extracted (transistors) | at least 8 dB | 9.7038 dB | ss_hot | 9.7038 to 12.902 | met on the schematic | rl, schematic |
| duty_error: quarter-rate I and Q duty error after correction, worst of the two, with the codes the logic found, from a start of 45 and 55 % (transistors) | at most 2 % | 0.37149 % | ff_cold duty_in=55 | 0.048015 to 0.37149 | met on the schematic | dcc, schematic |
| duty_error_mismatch: the same with device mismatch: the comparator's offset cancels by swapping its inputs (transistors) | at most 2 % | 4.443 % | tt duty_in=45 sample 1 | 0.36972 to 4.443 | missed on the schematic | dcc, schematic |
| model_eye_1e12: model: eye height at BER 1e-12, 1 ps rms random jitter, 2 mV rms noise, 14 dB channel (estimate) | at least 40 mVppd | 156.9 mVppd | ss_hot | 156.9 to 167.6 | met on the schematic (stretch) | model, model (estimate) |
| model_eye_18db: model: the eye is open (at least 1 mV) at BER 1e-12 over an 18 dB trace, same jitter and noise (estimate) | at least 1 mVppd | 90.2 mVppd | ff_cold | 90.2 to 97.97 | met on the schematic (stretch) | model, model (estimate) |
| model_width_1ui: model: eye width at BER 1e-12, taps 1 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.67 UI | ss_hot | 0.67 to 0.68 | met on the schematic (stretch) | model, model (estimate) |
| model_width_075ui: model: eye width at BER 1e-12, taps 0.75 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.67 UI | ff_cold | 0.67 to 0.72 | met on the schematic (stretch) | model, model (estimate) |
| model_width_050ui: model: eye width at BER 1e-12, taps 0.5 UI apart (comparison of tap spacing) | at least 0.55 UI | 0.65 UI | ss_hot | 0.65 to 0.7 | met on the schematic (stretch) | model, model (estimate) |
| logic_bench: self-checking logic bench, loops closed around the model: failed checks | at most 0 | 0 | tt | 0 to 0 | met | logic, RTL, Icarus |
| logic_calibration_timeout: a duty error beyond the DAC's range times out and is flagged (1 = flagged) | at least 1 | 1 | tt | 1 to 1 | met | logic, RTL, Icarus |
| logic_reset: outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 to 0 | met | logic, RTL, Icarus |
| flow_route: stock OpenROAD flow on the kit: violations left after detailed routing | at most 0 |  |  |  | not measured | flow, - |
| flow_antenna: stock OpenROAD flow on the kit: antenna violations after routing | at most 0 |  |  |  | not measured | flow, - |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing | at least 5 % |  |  |  | not measured | flow, - |
| flow_setup_slow: worst setup slack at the slow corner, routed, 5 % derate | at least 0 ns |  |  |  | not measured | flow, - |
| flow_hold_slow: worst hold slack at the slow corner, routed, 5 % derate | at least 0 ns |  |  |  | not measured | flow, - |
| flow_setup_fast: worst setup slack at the fast corner, routed, 5 % derate | at least 0 ns |  |  |  | not measured | flow, - |
| flow_hold_fast: worst hold slack at the fast corner, routed, 5 % derate | at least 0 ns |  |  |  | not measured | flow, - |

Per lane run (benches/lane.py through signoff, 128 bits compared from serial bit 64,
PRBS7 from the word generator on the IP's own clk312, the model's FFE codes and the
logic's duty codes found at a 50 % input; the eye height is taken at the centre of the
widest run of error-free sampling phases, benches/lanemeas.py; 128 bits prove no low
error rate):

| run | errors / bits | eye height mVppd | eye width UI | energy pJ/bit | model eye mVppd (error %) | latency ns | window1 / window3 ps | I-to-Q skew ps | codes pre/post, dcc I/Q | sim ns | CPU s deck / all |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 128 | 198.8 | 0.875 | 20.90 | 210.3 (5.75) | 6.285 | 103.5 / 96.2 | 0.15 | 0/5, 35/35 | 30.972 | 823.4 / 971.2 |
| ss_hot | 0 / 128 | 197.7 | 0.859 | 19.28 | 210.7 (6.59) | 6.005 | 104.3 / 95.5 | 0.07 | 0/5, 35/35 | 32.479 | 785.5 / 947.4 |
| ss_cold | 0 / 128 | 206.3 | 0.859 | 19.54 | 216.9 (5.13) | 5.969 | 104.1 / 95.3 | 0.27 | 0/5, 35/35 | 32.902 | 965.9 / 1120.3 |
| ff_cold | no figure: the deck stopped ("Timestep too small" at 10.76 ns in the driver's QLS5) | | | | | | | | | | |
| tt_sample_1 | 0 / 128 | 196.8 | 0.781 | 21.51 | 215.7 (9.59) | 6.280 | 107.4 / 91.2 | 1.48 | 0/5, 41/40 | 30.978 | 878.9 / 1044.0 |
| tt_sample_2 | 0 / 128 | 201.7 | 0.828 | 21.14 | 209.4 (3.84) | 6.283 | 104.4 / 94.5 | 3.52 | 0/5, 39/28 | 30.975 | 854.2 / 1011.8 |
| tt_sample_3 | 0 / 128 | 207.7 | 0.875 | 21.49 | 217.3 (4.63) | 6.291 | 100.7 / 99.1 | -0.55 | 0/5, 31/33 | 30.962 | 876.8 / 1048.5 |
| tt_sample_4 | 0 / 128 | 195.7 | 0.844 | 20.64 | 207.4 (5.94) | 6.287 | 105.3 / 96.8 | -1.72 | 0/5, 39/38 | 31.373 | 838.3 / 999.3 |
| tt_sample_5 | 0 / 128 | 200.8 | 0.828 | 21.38 | 214.1 (6.58) | 6.278 | 106.7 / 93.0 | -1.52 | 0/5, 35/39 | 31.378 | 711.0 / 883.5 |

The duty flow (benches/dcc.py, the logic's loop in Icarus on the transistor corrector
and detector) met 2 % at every corner from 45 and 55 % (worst 0.37 %), and missed it in
2 of the 10 mismatch runs (worst 4.44 %, tt, sample 1). Block figures at each corner are
in each leaf's header; the far-end eye at tt:

![Far-end eye, lane bench, tt, schematic transistors, 128 bits](docs/plots/eye_lane_tt.png)
![Channel loss](docs/plots/channel_loss.png)
![Bathtub of the statistical-eye model, tt (estimate)](docs/plots/bathtub.png)
![Statistical eye of the model, tt (estimate)](docs/plots/stateye.png)
![Duty training trace: the logic's loop on the transistor model, tt, 45 % start](docs/plots/duty_training.png)

The eye plot is from `make lane` (benches/lane.py --corner tt, the same deck as the
signoff run's tt lane, with the kit's corner libraries loaded by benches/spicekit.py):
0 errors in 128 bits, 197.0 mVppd, 0.875 UI, 20.91 pJ/bit. It compared from the first
clk312 edge; the signoff run compares from the second (198.8 mVppd).

## Commands

- `make lane` — the main job: the lane at the typical corner on transistors
  (the model's block runs and FFE codes, the duty flow with the logic in Icarus,
  then PRBS7 through pads and channel), printing errors, bits, eye height and width,
  energy per bit, the carve windows, the model's eye of the same bits and the CPU
  seconds, and writing the far-end eye to docs/plots/eye_lane_tt.png. It installs
  the Python packages it needs first (about 15 CPU minutes).
- `make test` — the tests: pytest, then `signoff run` whole on each configuration
  in signoff/, then signoff/pending. It installs the Python packages it needs first.

`make` lists every target (also `make lanes`, `logic`, `model`, `dcc`, `nearend`,
`rl`, with `CORNER=`). The project needs ngspice 45, xschem, Icarus Verilog 13
(iverilog, vvp), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 (NumPy, SciPy,
Matplotlib, scikit-rf, pytest from PyPI) and **`signoff`**, the sign-off tool,
which judges every row of the specification. Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on the pending
list (signoff/pending), which names each row, cell and fault of the specification
that is not met or not built yet, with its reason.

## Cost

Measured on this machine (8 cores, one thread per ngspice run, other runs sharing it),
from the figures each sign-off run prints (`cpu_s`, `cpu_lane_s`) and the shell's
`time` of one whole `bash .ci/run` on a clean clone (the run named above):

| part of `make test` | runs | CPU s a run |
|---|---|---|
| lane (benches/lane.py: model block runs, duty flow, lane deck) | 9: four corners, five mismatch samples at tt | 884 to 1,120 at the corners and samples that ran (971 at tt) |
| of it, the lane deck alone (7 ps largest step) | | 711 to 966 (823 at tt) |
| dcc | 18: two start duties at four corners and five samples | 81 on average, 98 at most |
| model | 4 | 61 on average |
| nearend, rl, logic | 4, 4, 1 | about 50, 7, 3 |
| faults (rl at four corners twice, logic once) and the clean rerun they compare with | 3 | a few minutes in all |
| pytest (tests/) | 1 | about 180 (channel decay run 70 to 90 of it) |
| the whole `make test` | | 181 CPU minutes (user 180.6, system 0.8); 163 in the second run |

The whole run is over the 150 CPU minutes that keep CI within 120 minutes on a
2-core machine; on 8 cores it took 29 minutes of wall time.

## Where things are

| folder | what |
|---|---|
| cells/ | xschem leaf schematics, each with its topology and sizes in its header |
| spice/ | hand-written SPICE levels above the leaves (ser_32to8, cml_ser2, cml_div2, retime_taps, clk_tree, dcc_det, capture, qc_tx) |
| rtl/, tb/ | qc_logic in SystemVerilog; its self-checking bench, the reset test and the duty-loop harness (Icarus) |
| model/ | the statistical-eye model (NumPy) |
| channel/ | the channel builder (scikit-rf RLGC line with skin and dielectric loss and a connector step) and its passive SPICE export |
| benches/ | the sign-off benches (lane, model, dcc, logic, nearend, rl), block benches and the measurement code |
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
| benches/nearend.sp, rl.sp | near-end swing and de-emphasis; differential return loss 10 MHz to 5 GHz | signoff (`nearend`, `rl`) |
| benches/*_tran.py, *_op.py, *_ac.py | one block each: delays, levels, swing, VCE and VBC against ratings | by hand, `python3 benches/NAME.py --corner tt` |
| channel/check.py | the SPICE channel's pulse against an FFT of its S21, passivity to 100 THz, a decaying response | `make channel`, tests |

## Limitations

- Every figure is from schematic netlists (transistors, estimated wire loads): the
  driver and its pads are not drawn yet. The rows whose limit asks for the extracted
  driver (eye height and width, return loss) are met on the schematic only; the
  pending list's layout_ffe_driver row names them until the drawn block's extraction
  runs in the lane.
- The lane starts from a supply ramp with every node at 0 V (`uic`): ngspice does not
  converge on the whole lane's DC operating point (docs/failures/lane-operating-point.md).
  The bias lines ring for about 15 ns after power-up (docs/failures/bias-loop-margin.md),
  so the first compared bits see tail currents still settling.
- 128 compared bits prove no low error rate; ngspice's devices are silent in
  transient. Error rates at 1e-12 are the statistical-eye model's estimates, assuming
  2 mV rms noise and 1 ps rms random jitter.
- One lane run costs 711 to 966 CPU s of its own deck (7 ps largest step) and 884 to
  1,120 CPU s with the model's block runs and the duty flow it makes first, against
  360 CPU s asked (docs/failures/lane-cost.md): the whole `make test` is 181 CPU
  minutes, over the 150 CPU minutes that a 2-core machine allows within CI's 120.
- At ff_cold the lane deck stops with "Timestep too small" in one of the driver's
  level-shift bias units at 10.76 ns; the corner gives no lane figure (signoff/pending).
- Repairs still open, each with its failure note: the capture point of the HBT 2:1
  serialiser is a fixed phase (a selectable phase with an early/late detector is in
  spice/capture.spice, benched at two of twelve conditions and not yet in qc_tx:
  docs/failures/capture-fixed-phase.md); the bias loop's margin and its enable switch
  (docs/failures/bias-loop-margin.md, bias-enable-switch.md); carve_mux4's tails and
  data pairs at 0.40 to 0.47 V forward VBC at ss_cold (docs/failures/carve-gate-tail-vbc.md,
  carve-data-pair-vbc.md); the driver's de-emphasis at its smallest setting with the real
  carve_mux4 in front, +0.13 to +0.26 dB (docs/failures/driver-deemph-min-carve-edges.md).
- Not built yet (signoff/pending): the drawn driver and its layout fault, and the
  logic's OpenROAD flow.
