# Quad-Carve

Quad-Carve is a 10 Gb/s NRZ transmitter IP on IHP SG13G2 for the host side of a
retimer in optical modules. It takes a 64-bit word at 156.25 MHz (as 32 bits at
312.5 MHz from its controller) and drives a differential current-mode signal
through 14 dB of loss at 5 GHz. Its technique is the quarter-rate pulse-carving
transmitter with a 3-tap FFE: each tap (pre, main, post) has its own HBT 4:1
multiplexer whose 1-UI windows are carved by ANDing adjacent quadrature phases,
and the taps sum in a segmented CML driver with rppd back-termination. HBT CML at
2.5 V handles every stage at 1.25 GHz and above, 1.2 V CMOS the slower
serialising and control.

```
 ser_d[31:0] @312.5 Mb/s ─► ser_32to8 (CMOS 2:1 tree) ─► 8 × 1.25 Gb/s ─► cmos2cml × 8
                                                                              │
   clk312, wclk ◄── cmos_div2 ×3 ◄── cml2cmos ◄── cml_div2 ◄─ I     cml_ser2 × 4 (HBT 2:1 @1.25 GHz)
                                                                              │ 4 × 2.5 Gb/s
 I, Q 2.5 GHz ─► clk_in ─► dcc_corr (I, Q) ─► clk_tree (cml_buf) ─► I, Q ─► retime_taps (CML latch chains)
                              ▲ dcc_i, dcc_q codes                            │ pre / main / post × 4
                                                                    carve_mux4 × 3 (windows = I·Q, Q·Ib, …)
 iref 50 uA ─► bias_gen ─► tail biases                                        │
                                                  ffe_driver (16 units, rppd) ─► pad_esd ─► txp/txn
```

## Results

All figures below come from one run of the lane bench (benches/lane.py, `make lane`)
at the typical corner (tt: 27 C, vcc 2.5 V, vdd 1.2 V), on the schematic netlists of every
leaf (transistors, estimated wire loads; nothing is extracted yet), with PRBS7 from the
bench's standard-cell flip-flops through the whole transmitter, its pads and the 14 dB
channel into 50 ohm and 180 fF per side, FFE codes pre 0 / post 5 by the rule of
benches/ffe_codes.py. signoff's own table (build/signoff/quadcarve/spec/table.md) is
written by `make test`; its whole run was not completed in this build's session.

| row (the specification's limit) | limit | result | corner | netlist | bench | status |
|---|---|---|---|---|---|---|
| prbs_errors_tt: PRBS7 error-free at the far end | 0 errors | 0 errors | tt | schematic | lane | met |
| prbs_bits_tt: bits compared | at least 127 | 128 bits | tt | schematic | lane | met |
| eye_height: far-end eye height, FFE set, driver extracted | at least 100 mVppd | 201.4 mVppd | tt | schematic (driver not drawn) | lane | pending: needs the extracted driver and every corner |
| eye_width: far-end eye width | at least 0.55 UI | 0.859 UI | tt | schematic (driver not drawn) | lane | pending: as above |
| energy: both supplies, clock buffers and dividers included | at most 28 pJ/bit | 24.94 pJ/bit | tt | schematic | lane | met |
| every other row | | not measured yet | | | | pending (signoff/pending) |

The eye height and width are from the same 128 compared bits, at the sampling phase in
the middle of the error-free phases (26.6 ps into the UI); the latency from the clk312 edge
that launches a word to the far-end sampler is 6.13 ns. 128 bits prove no low error rate.

![Far-end eye, lane bench, tt, schematic transistors](docs/plots/eye_lane_tt.png)
![Channel loss](docs/plots/channel_loss.png)

## Commands

- `make lane` — the main job: the lane at the typical corner on transistors
  (PRBS7 through pads and channel), printing errors, bits, eye height and width and
  energy per bit, and writing the far-end eye to docs/plots/eye_lane_tt.png. It
  installs the Python packages it needs first (a few CPU minutes).
- `make test` — the tests: pytest, then `signoff run` whole on each configuration
  in signoff/, then signoff/pending. It installs the Python packages it needs first
  (tens of minutes on 8 cores).

`make` lists every target. The project needs ngspice 45, xschem, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 (NumPy, SciPy, Matplotlib, scikit-rf, pytest
from PyPI) and **`signoff`**, the sign-off tool, which judges every row of the
specification. Its last line is the verdict: only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means every failure is on the pending list (signoff/pending), which
names each row, cell and fault of the specification that is not met or not built
yet, with its reason.

## Where things are

| folder | what |
|---|---|
| cells/ | xschem leaf schematics, each with its topology and sizes in its header |
| spice/ | hand-written SPICE levels above the leaves (ser_32to8, cml_ser2, cml_div2, retime_taps, clk_tree, qc_tx) |
| channel/ | the channel builder (scikit-rf RLGC line with skin and dielectric loss and a connector step) and its SPICE export |
| benches/ | the lane bench, block benches, the FFE code rule and the measurement code |
| signoff/ | the sign-off configuration, the copied limits, the pending list |
| tests/ | pytest: measurement code and channel |
| docs/ | datasheet.md, architecture.md (levels, bias, timing, bit order), plots/, failures/ |

## Benches

| bench | what it measures | run by |
|---|---|---|
| benches/lane.py | PRBS7 errors and bits at the far end, eye height and width, energy per bit | signoff (`lane`), `make lane` |
| benches/*_tran.py, *_op.py, *_ac.py | one block each: delays, levels, swing, VCE against ratings | by hand, `python3 benches/NAME.py --corner tt` |
| channel/check.py | the SPICE channel's pulse response against an FFT of its S21 | `make channel`, tests |

## Limitations

- The lane is closed at the typical corner only. The slow and fast corners and the
  five mismatch samples run in `signoff run` and are printed; they are pending.
- Every figure above is from schematic netlists (transistors, estimated wire loads):
  the driver and pads are not drawn yet, so the rows that need the extracted driver
  (eye height and width, return loss) stay pending even where the schematic meets them.
- The lane starts from a supply ramp with every node at 0 V (`uic`): ngspice does not
  converge on the whole lane's DC operating point (docs/failures/lane-operating-point.md).
  Self-heating starts cold, and its slowest time constants (several ns) are still
  settling in the first compared bits.
- 128 compared bits prove no low error rate; ngspice's devices are silent in
  transient. Error rates belong to the statistical-eye model, which is not written yet.
- Not built yet (signoff/pending): the duty detector (dcc_lpf, strongarm) and the duty
  loop, the SystemVerilog controller and its flow, the statistical-eye model, the near-end
  and return-loss benches, the drawn driver, and the four planted faults.
- A lane run takes about 30 CPU minutes on one thread (about 60 CPU seconds per ns of
  simulated time); `signoff run` runs nine of them (four corners, five mismatch samples).
