# ffe_driver: 0 dB setting measures +0.13 to +0.26 dB when carve_mux4 drives the taps

## What was seen
deemph_min is 20 log10 of the isolated-bit level over the settled run level, taps off,
each level the average of the pad voltage from 55 % to 80 % of a UI after the output
crossing; the specification's row wants it within 0.1 dB of 0.

- benches/nearend.sp (tap inputs from cml-level PWL sources with 25 ps edges behind
  120 ohm, the output resistance of carve_mux4): -0.06 / -0.095 / -0.04 / -0.05 dB at
  tt / ss_hot / ss_cold / ff_cold, within the row, with only 5 mdB to spare at ss_hot,
  where the slower edges leave the isolated bits 1 % low in the window.
- benches/ffe_driver_tran.py (three carve_mux4 and two cml_buf, same measure):
  +0.20 / +0.16 / +0.26 / +0.13 dB at tt / ss_hot / ss_cold / ff_cold on the schematic
  with the level shift; the previous driver gave +0.24 dB at tt and +0.32 dB at ss_cold
  (build/work runs of the same set-up). On the previous driver at tt the figure was
  +0.10, +0.23 and +0.24 dB for windows of 30-60, 40-70 and 55-80 % of the UI with the
  carve_mux4, and +0.01, +0.10 and -0.02 dB with the sources: the measure itself moves
  by 0.1 dB with the window.

## Cause
carve_mux4's output reaches its high level in two steps: the crossing, then a slower rise
over about 100 ps and a bump at each window hand-over. The pairs' emitter nodes follow the
base, and the charge of their capacitance (mostly the switch MOS's drain and
gate-drain capacitance, estimated at 30 to 40 fF per segment, not extracted) flows through the conducting transistor while
the base is still rising, so the first UI after each transition carries about 2.5 % more
current than a bit inside a run. Behind the sources (a 25 ps ramp into 120 ohm and the
bases) the base has settled by the window.

## Status
Open. The nearend bench uses the sources because the carving multiplexers and their clock
buffers triple its cost (87 CPU s for 4.1 ns with them, 21 CPU s for 2.8 ns with the sources;
build/work runs at tt), and the row's budget is about 60 CPU s for both settings; the
real-neighbour figure is printed by ffe_driver_tran and kept here. What would close it: a
smaller emitter-node capacitance (a narrower switch costs tail headroom at ss_hot, see
driver-switch-triode-tail.md) or a flatter carve_mux4 output.
