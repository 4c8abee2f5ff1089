# carve_mux4: data and steering pairs over the inner-junction VBC limit at ss_hot

**Seen.** benches/carve_mux4_tran.py (clocks through clk_tree, data from four cml_latch,
PRBS7 then 16 symbols of 1 and of 0 on every input, schematic) on run C's cell, inner
VBC (VBIC `vbc`) against docs/failures/hbt-inner-vbc-limit.md: data pairs 0.537 V at
ss_hot (limit 0.37 V; 0.366 V at the terminals), steering pairs 0.388 V (0.37 V); at
ss_cold the data pairs read 0.577 V against 0.58 V. The runs read no higher than PRBS7.

**Cause.** npn13G2 Nx=3 at 4.8 mA sits 0.17 V inside its terminals at ss_hot, where fT
falls 10 % already at 0.37 V. The stack's sum is fixed: data + steering + output tail
VBC = VBE(data) + VBE(steering) + vbl - output low. Lowering the data bases moves VBC to
the steering pairs; lowering the windows moves it to the output tail, whose limit binds
at ss_cold (0.62 V, VBEs highest), while the pairs' binds at ss_hot.

**Attempt 1** (full pattern): data bases lowered about 0.21 V (RU 6 kohm to vcc, RD
3.5 kohm bypassed by 0.5 pF, RS 40 kohm to vss), windows 0.19 V (RW 633 ohm bypassed by
0.73 pF in each 0.3 mA follower's emitter), steering Nx=6. ss_hot: data 0.331, steering
0.305, output tail 0.298 V; ss_cold 0.355 / 0.284 / 0.559 V; 0 errors. But the larger
steering bases slowed the falling windows: hand-over slope 4.3 against 6.5 mV/ps at
ss_hot, crossings 8 ps late, isolated output bits 290 against 299 mV (scratch reading
of the waveforms). Not kept.

Single changes at ss_hot, PRBS7 only: Nx=3 steering with both shifts left the steering
2 mV under its limit; the data shift alone put it at 0.606 V; Nx=6 with 0.4 mA followers
still gave 4.9 mV/ps; dropping RU put the steering at 0.403 V.

**Attempt 2**: steering Nx=4, followers 0.4 mA, RW 525 ohm (0.21 V), data MIM 1 pF.
ss_hot: data 0.330, steering 0.320, tail 0.361 V, isolated bits as before. ss_cold (Nx=3
steering, PRBS7): output tail 0.639 V, over 0.62 V: faster falling windows deepen the
tail node's dip at each hand-over (0.28 to 0.20 V).

**Fix (attempt 3)**: attempt 2 with RW 437 ohm (0.175 V) and RD 3.3 kohm. Full pattern:
ss_hot data 0.337, steering 0.347, output tail 0.321 V; ss_cold 0.368 / 0.325 / 0.580 V;
tt and ff_cold in the cell's header; 0 errors at every corner. Cost at tt: 0.6 mA more
in the cell's supply, 0.2 mA more through the data latches' loads. At the output
(scratch reading, ss_hot / ss_cold): isolated bits 298.9 / 327.6 mV against 299.3 /
325.1 mV, 20-80 % transitions 36.4 / 34.2 ps against 34.6 / 32.6 ps. Lane at tt (signoff
sim): 0 errors in 128 bits, 204.6 mVppd, 0.859 UI, 25.22 pJ/bit (run C: 205.2, 0.875,
24.61). The driver's near-end figures with this cell as source were not run
(benches/ffe_driver_tran.py takes over 25 CPU minutes a run on the extracted driver,
docs/failures/driver-tran-bench-cost.md).
