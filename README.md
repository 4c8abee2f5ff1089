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

RESULTS_TABLE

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

LIMITATIONS
