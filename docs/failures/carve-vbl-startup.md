# carve_mux4: the local bias line's start-up

**Seen.** The first carve_mux4 with a local bias line (commit ddf668e: a 50 uA reference
unit on vb into an hv pmos mirror, a diode unit with a beta helper, 1.35 pF of MIM on
the mirror's node) left the lane's far end dead for tens of ns
(docs/failures/carve-gate-tail-vbc.md).

**Cause.** 50 uA charging 1.35 pF through the helper's 1.7 V takes about 45 ns.

**Second design, no helper (commit 696cb2b).** Four reference units (QR Nx=4 on vb over
2 kohm / 4, 200 uA), a 1:1 hv pmos mirror and a diode of four units (QD Nx=4): the units
on vbl take their base current from 200 uA, so no helper loop and no compensation
capacitor. `python3 benches/carve_mux4_tran.py --startup --corner tt` (supplies ramp
over 0.5 ns from 0 V, uic, bias_gen, held inputs, the real driver as load, schematic):

| mirror MP1, MP2 | vbl at 3 / 4 / 5 / 6 ns (% of final) | cell supply at 4 / 5 / 6 ns (%) |
|---|---|---|
| w 41 um, l 1 um, ng 8 | 39 / 50 / 89 / 100 | 27 / 32 / 99 |
| w 10 um, l 0.5 um, ng 2 | 46 / 90 / 99.7 / 100 | 29 / 92 / 105 |

vb (bias_gen) is at 96 % at 3 ns in both. The wide mirror's gate node (0.4 pF) slews
from vcc to its working point with QR's current, 1.5 ns, before the mirror delivers into
vbl; with the narrow one vbl follows vb by about 1 ns.

**Fix.** The narrow mirror. `--startup` at the four corners (commit cbd0d96, 48-unit
output tail), tt / ss_hot / ss_cold / ff_cold:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vbl at 4 / 5 / 6 ns, % of final | 90 / 99.7 / 100 | 81 / 94 / 98 | 47 / 82 / 96 | 101 / 101 / 101 |
| cell supply at 5 / 6 / 8 ns, % | 92 / 105 / 107 | 41 / 69 / 87 | 24 / 45 / 100 | 154 / 154 / 141 |
| driver supply (same line) at 5 / 6 / 8 ns, % | 68 / 102 / 110 | 11 / 24 / 67 | 14 / 36 / 92 | 157 / 158 / 143 |
| last time outside 2 %, cell / driver, ns | 13.3 / 13.3 | 12.5 / 13.1 | 10.6 / 14.2 | 20.7 / 20.6 |

The cell comes up ahead of the driver, whose tails sit on vb: what is left is bias_gen's
own start-up, about 155 % at ff_cold from 4 to 8 ns for both. 43 CPU s a run. The
present cell's start-up figures (96-unit tail, level shifts): the header of
cells/carve_mux4.sch.
