# model: a circuit fault that moves the model's eye below its limit

**Seen.** The specification asks for two faults in circuits, one of which must move a
row of the model. The model's rows are stretch rows, which signoff does not run under a
fault (docs/failures/model-fault-stretch-rows.md), and bias_ref_resistor_short, which
moves them, is caught on the near-end swing. The stand-in is a [[fault]] with its own
command: the model bench at tt with --min-eye-mv 40 (the specification's limit of
model_eye_1e12), which exits 1 printing "model eye below 40 mVppd" when the eye at
1e-12 over 14 dB is under 40 mVppd.

**Slips tried** (carve_mux4, whose windows the model's block runs use: main and post
in window 3, pre in window 1; python3 benches/model.py --corner tt on a patched copy of
the netlist):
- QGA3's base on cin instead of cip: window 3's gate becomes NOR(Ib, Q) = I.Qb, window
  0's logic. The block runs stopped: "a pad pulse has not settled within its record:
  7.4 % of its peak in the record's last UI (at most 5 %)" (before the ISI record's
  change). A refusal, not a catch: dropped.
- QGB3's base on cqn instead of cqp: window 3's gate becomes NOR(I, Qb) = Ib.Q, window
  2's logic (tests/faults/carve_window3_gate_phase.patch). Before the record's change
  and the DJ: eye at 1e-12 23.1 mVppd (154.4 on the clean netlists, signoff sim), codes
  0 / 7. On a patched copy with this bench (`make netlists`, then python3
  benches/model.py --corner tt --min-eye-mv 40; the same bench on the clean netlists in
  brackets): the isolated main symbol at the pads peaks at 10.98 mV per unit (28.35)
  about one UI early, post 7.64 (28.01), pre 27.83 (27.81); codes 0 / 7 (0 / 5); eye at
  1e-12 over 14 dB 22.7 mVppd (154.7), over 18 dB 3.1 mVppd (89.5), width 0.45 UI
  (0.66); windows 100.4 / 100.9 / 100.3 / 98.4 ps, DJ 1.62 ps; "model eye below 40
  mVppd", exit 1, 115 CPU s (exit 0, 157.5 CPU s on the clean copy). Kept.

**Not run.** The lane, or any other bench, on the patched copy; signoff's own faults
check (it reruns every fault of the configuration). The command runs at tt only.

**Then carve_mux4 was drawn.** Every bench, by hand too, simulates its extraction, so a
slip in the schematic alone no longer reached the model (nor would LVS pass it). The
patch makes the same slip in layout/carve_mux4.py (QGB3's drop starts at cqn's stem
track) and the fault rebuilds the extraction, whose LVS match holds. On a patched copy at
tt: main cursor 39.28 mV, eye 20.83 mVppd, exit 1, 135 CPU s; clean copy 153.3 mVppd,
126 CPU s (carve_mux4, driver and pads extracted). A Q pair crossed at the cell's pins,
tried first, moved nothing (156.2 mVppd): it swaps windows 0 and 1 and 2 and 3, and the
model's per-tap pulses only move by a UI.

**Then the extraction got the drawn wires' resistance.** The benches, by hand too
(benches/spicekit.py DRAWN), simulate build/pex/carve_mux4_rc_reduced.spice, which
layout/wire_resistance.py makes from the cell's wires table; the script stops when an
attach rule matches no pin, and on the patched cell the rule for cqp's branch to QGB3
matched none ("cqp: attach rule ... matched 0 pins, expected 1"). The patch now makes
the slip in the table's generator too (layout/carve_mux4_wires.py: QGB3's branch leaves
cqn's stem where the patched drawing starts its drop, and cqp's track ends with no
drop), and the fault builds `make netlists build/pex/carve_mux4_rc_reduced.spice`. On a
patched copy the table agreed with its GDS (tests/test_layout_carve_mux4_wires.py on the
copy: 16 passed with tests/test_layout_carve_mux4.py) and LVS matched (112 devices, 21
ports). python3 benches/model.py --corner tt --min-eye-mv 40, patched copy (clean tree in
brackets; the same tree with carve_mux4 capacitance only, a comparison run through a
wrapper that set DRAWN, in braces): main cursor 38.09 mV (123.7) {123.9}, codes 0 / 7
(0 / 5) {0 / 5}, eye at 1e-12 over 14 dB 18.4 mVppd (152) {153}, over 18 dB closed at
-0.15 mVppd (85.66) {86.28}, width 0.39 UI (0.65) {0.66}; "model eye below 40 mVppd",
exit 1 (exit 0) {exit 0}. CPU s (the bench's cpu_s; clock path's clock_cpu_s): 244.4 /
160.5 (262.0 / 184.9) {219.7 / 139.2}, the three runs on 8 cores shared with other
ngspice runs (eight whenever looked at), the first two side by side for most of
their time: how much of the
clock path's 46 CPU s more with the wires' resistance is the netlist and how much the
load was not measured apart. The training took 5 requests on the clean tree with the
resistance, 7 with capacitance only, both ending at 0 / 5.
