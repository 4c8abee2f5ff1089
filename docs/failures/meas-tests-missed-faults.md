# Measurement and channel tests: three faults passed every test

**Seen.** tests/test_channel.py, tests/test_lanemeas.py and tests/test_ffe_codes.py all
passed with the connector removed from the channel (the loss retuned to 14 dB: the
pulse check compares the export with the same model), with the far-end 180 fF doubled
in the FFE rule (the codes stay pre 0 / post 5 from 0 to 360 fF), and with the eye
height taken at another phase (every synthetic eye was flat between its edges).

**Fix.** Known answers that move with each fault:
- SDD11 at 5 GHz against the closed form of the 65 ohm, 5 mm pin and 0.2 pF pad,
  0.086 + j0.210 within 0.02, for the model and for ngspice's AC of the export
  (model 0.095 + j0.203, export 0.088 + j0.199; without the connector 0.012).
- The FFE rule's peak-distortion eye on ch14 with the 180 fF, 99.67 mV within 0.3 mV
  (0 fF: 101.14 mV, 360 fF: 95.66 mV), and the moves by load stated.
- A sloped RC eye (tau = UI / 2) whose height at the centre of the open phases,
  242 mV, comes from the RC's closed form in the test (292 mV at the bit's end).
Each was tried on a copy of the tree: connector removed (and the loss retuned) fails
the two SDD11 tests; FAR_END_C doubled, or the transfer's load capacitance doubled,
fails the FFE test; the height at the tallest open phase, at the first open phase, or
two phase steps (0.8 ps) past the centre fails the RC eye test.
