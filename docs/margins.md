<!-- Written by tools/margins.py from bash .ci/run on a clean clone of commit 9320e37 (2026-12-19); do not edit by hand. -->

Margins: every row's worst figure over corners and samples (bash .ci/run on a clean clone of commit 9320e37 (2026-12-19)).
Ratio: value / min for a lower bound, max / value for an upper bound; a bound of 0 has no ratio. Rows met by less than 20 % are marked.

| row | limit | worst | where | netlist | ratio | margin | note |
|---|---|---|---|---|---|---|---|
| quadcarve:prbs_errors_tt | at most 0 | 0 | tt | schematic |  | +0 |  |
| quadcarve:prbs_bits_tt | at least 127 | 128 | tt | schematic | 1.01 | +1 | under 20 % |
| quadcarve:prbs_errors | at most 0 | 0 | tt | schematic |  | +0 |  |
| quadcarve:prbs_bits | at least 127 | 128 | tt | schematic | 1.01 | +1 | under 20 % |
| quadcarve:eye_height | at least 100 mVppd | 171.7 | ss_hot | schematic | 1.72 | +71.7 |  |
| quadcarve:eye_width | at least 0.55 UI | 0.828 | ss_hot | schematic | 1.51 | +0.278 |  |
| quadcarve:prbs_errors_mismatch | at most 0 | 0 | tt sample 1 | schematic |  | +0 |  |
| quadcarve:eye_height_mismatch | at least 100 mVppd | 199.3 | tt sample 3 | schematic | 1.99 | +99.3 |  |
| quadcarve:energy | at most 28 pJ/bit | 24.61 | tt | schematic | 1.14 | +3.39 | under 20 % |
| quadcarve:model_agreement | at most 20 % | 11.97 | ss_hot | schematic | 1.67 | +8.03 |  |
| quadcarve:swing | at least 800 mVppd | 853.9 | ff_cold | schematic | 1.07 | +53.93 | under 20 % |
| quadcarve:deemph_max | at least 12 dB | 18 | ss_hot | schematic | 1.50 | +5.995 |  |
| quadcarve:deemph_min | -0.1 to 0.1 dB | -0.08724 | ss_cold | schematic | 0.87 | +0.01276 | under 20 % |
| quadcarve:return_loss | at least 8 dB | 9.48 | ss_hot | configured | 1.18 | +1.48 | under 20 % |
| quadcarve:duty_error | at most 2 % | 0.2751 | ss_cold duty_in=55 | schematic | 7.27 | +1.725 |  |
| quadcarve:duty_error_mismatch | at most 2 % | 0.6951 | tt duty_in=45 sample 4 | schematic | 2.88 | +1.305 |  |
| quadcarve:model_eye_1e12 (stretch) | at least 40 mVppd | 151.6 | ff_cold | schematic | 3.79 | +111.6 |  |
| quadcarve:model_eye_18db (stretch) | at least 1 mVppd | 87.06 | ff_cold | schematic | 87.06 | +86.06 |  |
| quadcarve:model_width_1ui (stretch) | at least 0.55 UI | 0.66 | ss_hot | schematic | 1.20 | +0.11 |  |
| quadcarve:model_width_075ui (stretch) | at least 0.55 UI | 0.71 | tt | schematic | 1.29 | +0.16 |  |
| quadcarve:model_width_050ui (stretch) | at least 0.55 UI | 0.64 | ss_cold | schematic | 1.16 | +0.09 | under 20 % |
| quadcarve:logic_bench | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:logic_calibration_timeout | at least 1 | 1 | tt | configured | 1.00 | +0 | under 20 % |
| quadcarve:logic_reset | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:flow_route | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:flow_antenna | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:flow_derate | at least 5 % | 5 | tt | configured | 1.00 | +0 | under 20 % |
| quadcarve:flow_setup_slow | at least 0 ns | 0.2335 | tt | configured |  | +0.2335 |  |
| quadcarve:flow_hold_slow | at least 0 ns | 0.1393 | tt | configured |  | +0.1393 |  |
| quadcarve:flow_setup_fast | at least 0 ns | 0.8 | tt | configured |  | +0.8 |  |
| quadcarve:flow_hold_fast | at least 0 ns | 0.1207 | tt | configured |  | +0.1207 |  |
| driver:driver_return_loss | at least 8 dB | 9.48 | ss_hot | layout | 1.18 | +1.48 | under 20 % |
