# model: its circuit fault moves the model's rows, but no model row can catch it

**Seen.** The model's rows (model_eye_1e12, model_eye_18db, model_width_1ui,
model_width_075ui, model_width_050ui) are stretch rows in the specification's limits:
printed, gating nothing. signoff runs a [[fault]] with `fails = "spec:ROW"` on the
binding rows only (a stretch row is never run under a fault), so no planted fault can
turn a model row from passing to failing, however far it moves it. The one binding row
of the model, model_agreement, compares the model with the lane's transistors: a slip in
a cell that both use moves both alike.

**Two planted slips, measured** (`python3 benches/model.py --corner tt` at commit
e9c1572 on patched copies, pad_esd as a schematic; clean figures in brackets):
- pad_esd with the kit's 4 kV ESD diodes in place of the 2 kV pair (about 50 fF more a
  pad): eye height at 1e-12, 14 dB, 161.9 mV (163.5); 18 dB 93.6 mV (94.6); width 0.67
  UI (0.68); lane-bits eye 208.2 mV (210.6). Under 2 % on every row: a slip that small
  would pass even a binding model row. Dropped.
- pad_esd's pad plate C1 entered 93 um wide instead of 9.3 um (about 1.35 pF a pad), the
  patch tests/faults/model_pad_plate_width.patch of commit e9c1572: codes pre 1 / post 5
  (0 / 5); eye height at 1e-12, 14 dB, 104.2 mV (163.5); 18 dB 52.5 mV (94.6), width
  0.47 UI (0.63); widths at 1, 0.75 and 0.5 UI spacing 0.62, 0.65, 0.61 UI (0.68, 0.71,
  0.69); lane-bits eye 143.9 mV (210.6); settle 2.8 % (0.12 %). Every model row moves,
  none crosses its limit.

**What the fault is now.** pad_esd is drawn (commit 7972a79), and that patch was removed
with the schematic plate. The pad fault is tests/faults/pad_layout_size.patch
(signoff/quadcarve.toml's [[fault]] pad_layout_size: layout/pad_esd.py draws the bondpad
700 um square instead of 70 um, `make layout`, `fails = "spec:return_loss"`), aimed at
the binding row that a large pad capacitance fails for certain: the differential return
loss with pads up to 5 GHz, at least 8 dB. For 50 ohm in parallel with 1.35 pF at 5 GHz
|Gamma| is 0.73, 2.8 dB (with 180 fF: 0.14, 17 dB; computed, not simulated). The rl
bench on a patched copy: docs/failures/pad-esd-pad-size.md and the patch's own comment.
A model row could catch such a slip only if the specification made it binding.

**Read again.** This is signoff's documented behaviour, not a defect of the tool:
`signoff help spec` says a stretch row "is printed, gates nothing", and `signoff help
project` says a fault must turn a passing item into a failing one, with a command fault
("an own test: passes on a clean copy, fails here, and prints this") as the form for a
project's own check. The command fault carve_window3_gate_phase is that form; the row
fault_circuit_model is off signoff/pending.
