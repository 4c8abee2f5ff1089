# model: a transient to the far end cost ten times the block runs' budget

**Seen.** The first block runs of the model put the three taps' latches and
carve_mux4, ffe_driver, pad_esd, channel14 and the far end in one transient and sent
an isolated bit on each tap and in each of the four windows, 36 UI apart, so that each
far-end pulse and 36 UI of its tail could be read apart. The channel alone delays a
pulse by about 2 ns, and the records took 12 x 3.6 ns: about 50 ns of transient. One
nanosecond of that deck took 15.5 CPU s at tt on an idle machine (21 s with the
`.lib` load; 1,240 iterations, about 12 ms each, mostly the driver's MOS), so the run
was stopped after 11 CPU minutes; the budget is about 90 CPU s per corner for all the
block runs. Removing the channel or the latches from the deck changed the cost per
iteration by under 10 %: neither was the cost. `.option klu` stopped the operating
point with "singular matrix" (as the project's notes on the kit warn for HBTs).

**Fix.** The transistors now run only as long as the pulses need at the pads: the far
end's load (50 ohm and 180 fF per side) at the pads, one isolated bit on main, pre and
post, 6 UI apart (a pad pulse settles to 0.12 % of its peak within 4 UI of its slot),
2.8 ns in all at a 4 ps largest step. Two AC runs carry the pads' response to the far
end (benches/pulse_blocks.py): the driver's output impedance with its transistors at
their operating point, and both channels (ideal elements, no transistors) into the far
end. The far-end per-unit response is the pads' record times
R = h_v (Y_o + Y_L) / (Y_o + y_in). At tt this gave 46 to 67 CPU s of ngspice for all three
runs over three runs of the bench (transient 3,737 iterations; the machine shared, load
average 13 to 24 on 8 cores, so the CPU time of one iteration varies), 54 to 74 s at
the other corners.
The four windows: the main tap's pulses in windows 0 and 1 agreed to 0.2 % of the
peak and 2 ps (first run), so one window per tap is measured.

**What it assumes, and what checks it.** The driver's units are current sources whose
current does not depend on the load (collector outputs). benches/pulse_check.py sends
40 PRBS7 bits at codes 0 / 5 through the same transistor blocks and channel14 in one
transient (158 CPU s at tt): 304.7 mV peak-to-peak at the far end against 311.6 mV from
the model built on the responses at codes 2 / 6, 3.35 mV rms apart (7.9 mV at most)
about a mean offset of -7.7 mV, the tail that the model's 62 UI responses leave out of
the long run of 0s before the bits; at ss_cold 316.4 against 322.5 mV, 3.42 mV rms (8.5 mV
at most) about -7.7 mV (276 CPU s). The model's eye of the
lane's 128 compared PRBS7 bits at pre 0 / post 5 came out 209.8 mV at tt against the
lane's 201.4 mV on transistors over the real channel (README, earlier lane run), 4 %
apart; the row model_agreement holds this at every corner.
