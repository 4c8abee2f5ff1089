# carve_mux4: the local bias line's start-up

**Seen.** The first carve_mux4 with a local bias line (a 50 uA reference unit on vb
into an hv pmos mirror, a diode unit with a beta helper, 1.35 pF of MIM on the
mirror's node as the helper loop's dominant pole) left the lane's far end dead for
tens of ns (docs/failures/carve-gate-tail-vbc.md, reverted): 50 uA charging 1.35 pF
through the helper's 1.7 V takes about 45 ns.

**Second design, no helper.** Four reference units (QR Nx=4 on vb over 2 kohm / 4,
200 uA), a 1:1 hv pmos mirror and a diode of four units (QD Nx=4): the 74 units on
vbl take their base current from 200 uA instead of 50 uA, so no helper loop and no
compensation capacitor is needed. `benches/carve_mux4_tran.py --startup` (tt; supplies
ramp over 0.5 ns from 0 V, uic, bias_gen, held inputs, the driver as load):

| mirror MP1, MP2 | vbl at 3 / 4 / 5 / 6 ns (% of final) | cell supply at 4 / 5 / 6 ns (%) |
|---|---|---|
| w 41 um, l 1 um, ng 8 | 39 / 50 / 89 / 100 | 27 / 32 / 99 |
| w 10 um, l 0.5 um, ng 2 | 46 / 90 / 99.7 / 100 | 29 / 92 / 105 |

vb (bias_gen) is at 96 % at 3 ns in both. With the wide mirror the gate node of
the pmos pair (0.4 pF of gate) slews from vcc down to its working point with QR's
current, 1.5 ns, before the mirror delivers its 200 uA into vbl (about 0.6 pF of
tail bases and the 150 fF MIM). The narrow mirror removes most of that delay: vbl
follows vb by about 1 ns and the cell's current is up at 5 ns, then follows
bias_gen's own ringing (within 2 % from about 13 ns, the driver's current on the same
line alike).

**Status.** The narrow mirror is in the cell. Its mirror error (base currents of 78
units on 200 uA, the pmos pair's drain voltages): per-unit current on vbl against a
unit on vb, at 0.7 V of collector, -0.9 / -5.3 / -2.4 / +0.8 % at tt / ss_hot /
ss_cold / ff_cold (operating point of the cell on bias_gen).

At the four corners (`--startup`, the narrow mirror), tt / ss_hot / ss_cold / ff_cold:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vbl at 4 / 5 / 6 ns, % of final | 90 / 99.7 / 100 | 81 / 94 / 98 | 47 / 82 / 96 | 101 / 101 / 101 |
| cell supply at 5 / 6 / 8 ns, % | 92 / 105 / 107 | 41 / 69 / 87 | 24 / 45 / 100 | 154 / 154 / 141 |
| driver supply (same line) at 5 / 6 / 8 ns, % | 68 / 102 / 110 | 11 / 24 / 67 | 14 / 36 / 92 | 157 / 158 / 143 |
| last time outside 2 %, cell / driver, ns | 13.3 / 13.3 | 12.5 / 13.1 | 10.6 / 14.2 | 20.7 / 20.6 |

The cell's current comes up ahead of the driver's, whose tails sit on vb itself: what
is left is bias_gen's own start-up, which at ff_cold overshoots to about 155 % from 4 to
8 ns for both (docs/failures/bias-loop-margin.md). 43 CPU s a run.
