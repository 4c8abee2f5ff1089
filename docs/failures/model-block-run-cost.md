# model: a transient to the far end cost ten times the block runs' budget

**Seen.** The first block runs of the model (before commit e9c1572) put the three taps'
latches and carve_mux4, ffe_driver, pad_esd, channel14 and the far end in one transient
and sent an isolated bit on each tap and in each of the four windows, 36 UI apart: about
50 ns of transient. One nanosecond took 15.5 CPU s at tt on an idle machine (1,240
iterations, about 12 ms each, mostly the driver's MOS); the run was stopped after 11 CPU
minutes, against about 90 CPU s per corner for all the block runs. Without the channel
or the latches an iteration cost under 10 % less. `.option klu`: "singular matrix" at
the operating point.

**Cause.** 50 ns of transistor transient at about 15.5 CPU s a ns; the channel was not
the cost.

**Fix (commit e9c1572).** The transistors run only as long as the pulses need at the
pads: the far end's load (50 ohm and 180 fF per side) at the pads, one isolated bit on
main, pre and post, 6 UI apart (a pad pulse settles to 0.12 % of its peak within 4 UI of
its slot), 2.8 ns at a 4 ps largest step. Two AC runs carry the pads' response to the
far end (benches/pulse_blocks.py): the driver's output impedance at its operating point,
and both channels (ideal elements) into the far end; the far-end per-unit response is
the pads' record times R = h_v (Y_o + Y_L) / (Y_o + y_in). `python3 benches/model.py
--corner tt`, three runs: 46 to 67 CPU s of ngspice for all three block runs (3,737
transient iterations; machine load 13 to 24), 54 to 74 s at the other corners. Main's
pulses in windows 0 and 1 agreed to 0.2 % of the peak and 2 ps (tt, a block run before
commit e9c1572), so one window per tap is measured. KLU:
docs/failures/model-block-run-klu.md.

**What it assumes, and what checks it.** The driver's units are current sources whose
current does not depend on the load. benches/pulse_check.py sends 40 PRBS7 bits at codes
0 / 5 through the same transistor blocks and channel14 in one transient: at tt 304.7 mV
peak-to-peak at the far end against 311.6 mV from the model on the responses at codes 2
/ 6, 3.35 mV rms apart (7.9 mV at most) about a mean offset of -7.7 mV, the tail that
the model's 62 UI responses leave out (158 CPU s); at ss_cold 316.4 against 322.5 mV,
3.42 mV rms (8.5 mV at most) about -7.7 mV (276 CPU s). The model's eye of the lane's
128 compared PRBS7 bits at pre 0 / post 5 (benches/model.py, tt, commit e9c1572) was
209.8 mV, against 201.4 mV from the lane on transistors over the real channel (lane
bench, tt, schematic netlists, the README of commit 7f77934): 4 % apart. The row
model_agreement holds this at every corner.
