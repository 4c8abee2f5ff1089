# carve_mux4: data and steering pairs over the inner-junction VBC limit at ss_hot

**Seen.** benches/carve_mux4_tran.py (clocks through clk_tree, data from four cml_latch,
PRBS7 then 16 symbols of 1 and of 0 on every input, schematic netlist) on the cell of
run C, inner VBC (VBIC `vbc`) against the limit of docs/failures/hbt-inner-vbc-limit.md:
data pairs 0.537 V at ss_hot (limit 0.37 V; 0.366 V at the terminals), steering pairs
0.388 V (0.37 V); at ss_cold the data pairs read 0.577 V against 0.58 V. The 16-symbol
runs read no higher than PRBS7 (0.531 / 0.529 V at ss_hot).

**Cause.** npn13G2 Nx=3 at 4.8 mA sits 0.17 V inside its terminals at ss_hot, and at
100 C fT falls 10 % already at 0.37 V. The three levels share a fixed sum: data VBC +
steering VBC + tail VBC = VBE(data) + VBE(steering) + vbl - output low. Lowering the data
bases moves VBC from the data pairs to the steering pairs; lowering the windows moves it
from the steering pairs to the output tail, whose limit binds at ss_cold (0.62 V, VBEs
highest), while the pairs' limit binds at ss_hot.

**Attempt 1** (full pattern): data bases lowered about 0.21 V (RU 6 kohm to vcc, RD
3.5 kohm bypassed by 0.5 pF MIM, RS 40 kohm to vss), windows lowered 0.19 V (RW 633 ohm
bypassed by 0.73 pF in each 0.3 mA follower's emitter), steering Nx=6. ss_hot: data
0.331, steering 0.305, output tail 0.298 V; ss_cold 0.355 / 0.284 / 0.559 V; 0 errors.
But the larger steering bases slowed the falling windows: hand-over slope 4.3 against
6.5 mV/ps at ss_hot, output crossings 8 ps late, isolated bits at the output 290 against
299 mV (scratch reading of the bench's waveforms). Not kept.

Single-change runs at ss_hot, PRBS7 only: steering Nx=3 with both shifts: steering 0.368 V,
2 mV of margin; data shift alone: steering 0.606 V; steering Nx=6 with 0.4 mA followers:
hand-over 4.9 mV/ps, crossings 6 ps late; a 1.5 pF window MIM or a 1 pF data MIM: within
0.01 dB of the isolated-bit level; no RU: steering 0.403 V.

**Attempt 2**: steering Nx=4, followers 0.4 mA (QFT Nx=8), RW 525 ohm (0.21 V), data MIM
1 pF. ss_hot (full pattern): data 0.330, steering 0.320, tail 0.361 V, isolated bits as
before. ss_cold (Nx=3 steering, PRBS7): output tail 0.639 V, over 0.62 V: the faster
falling windows deepen the tail node's dip at each hand-over (0.28 to 0.20 V).

**Fix (attempt 3)**: as attempt 2 with RW 437 ohm (0.175 V) and RD 3.3 kohm. Full
pattern: ss_hot data 0.337, steering 0.347, output tail 0.321 V; ss_cold 0.368 / 0.325 /
0.580 V; tt and ff_cold in the cell's header. 0 errors at every corner. Cost: 0.6 mA more
from the cell's supply at tt (followers 0.4 mA, RU 0.2 mA) and 0.2 mA more in the data
latches' loads. At the output (scratch reading, ss_hot / ss_cold): isolated bits 298.9 /
327.6 mV against 299.3 / 325.1 mV, settled runs 0.6 % higher, 20-80 % edges 36.4 / 34.2
ps against 34.6 / 32.6 ps. The lane at tt (signoff sim, this cell): 0 errors in 128 bits,
204.6 mVppd, 0.859 UI, 25.22 pJ/bit (run C: 205.2, 0.875, 24.61). The driver's near-end
figures with this cell as source were not run (benches/ffe_driver_tran.py on the extracted driver takes over 25 CPU minutes a
run, docs/failures/driver-tran-bench-cost.md).
