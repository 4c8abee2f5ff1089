# ffe_driver extracted: isolated bits below the run level with the taps off

## What was seen
benches/nearend.sp at tt on the extracted ffe_driver (layout/ffe_driver.py at commit
cdc9c77, `signoff extract`; pad_esd and bias_gen still their schematics), run by
`signoff sim signoff/quadcarve.toml nearend --corner tt --samples 0` with ffe_driver's
layout key in signoff/quadcarve.toml: the taps-off run gave swing_mvppd 889.3 mVppd
(888 on the schematic with its estimated wire loads), isolated bits 860.4 mVppd, so
deemph_min_db -0.287 dB against the specification's -0.1 .. 0.1 dB (-0.053 dB on the
schematic); the delay from the source's bit boundary to the pad crossing was 29.7 ps.
The deck's second run (post 7) had not finished when signoff's 30-minute limit for the
bench stopped it, so signoff reported the three rows as not measured; the figures above
are the ones the deck printed before that, in
build/work/drvlay/ne_tt/spec/nearend/tt/run.log. The post 7 run alone, by ngspice on
the same deck and netlist with that delay given (build/work/drvlay/expP, 1,077 CPU s):
deemph_max_db 17.71 dB (at least 12; 18.11 on the schematic). The taps-off run alone took about 13
minutes of wall time on the shared machine (the schematic deck takes about 50 CPU s for
both runs).

## Cause (analysis, not yet separated by runs)
The level-shifted base nets carry 65 to 83 fF of extracted wiring each (10 fF
estimated): their Metal4 buses run the 470 um of the segment stack over every
segment's emitter, tail and collector metal. With the 120 ohm source and the coupling
MIMs that makes the input edge slower, and txp / txn carry 114 fF instead of 30 fF, so
the output's time constant grows too. An isolated bit then has not settled 55 to 80 %
of a UI after the crossing, where the deck measures it.
Two runs separate them: the same taps-off deck run directly by ngspice (signoff's
.spiceinit) on copies of the extraction, one with every wiring capacitor of the six
base nets removed (1,227 of them; build/work/drvlay/expA, 1,439 CPU s): swing 889.7
mVppd, deemph_min_db -0.107 dB; one with every wiring capacitor of txp and txn removed
(536; build/work/drvlay/expB, 865 CPU s): swing 890.0 mVppd, deemph_min_db -0.120 dB.
Either load alone brings the figure from about -0.11 to -0.29 dB: both have to come
down.

## Fix
See the attempts below. Even with no wiring at all on the base nets, or none on the outputs, the
figure (-0.107, -0.120 dB) stays just outside the row, so narrowing the buses or the
rails (their fringe dominates) would not close it.
The buses and rails are as long as the stack (16 x 29.5 um), wherever they are fed
from, so the candidates are a shorter segment (the RE units beside the tails and the
switches beside the pairs would bring it near 15 um and halve both), the buses kept
off the segments' tail metal, or a driving point of lower impedance for the base
nets (a schematic change).

## Attempts on the layout
Each step DRC clean (the kit's deck) and LVS matched (`signoff run signoff/driver.toml
--only drc,lvs,pex`), extracted by `make layout`, then `signoff sim signoff/quadcarve.toml
nearend rl --corner tt --samples 0` (KLU in the decks: about 50 CPU s for the two nearend
runs, seconds for rl). The same deck on the single-column layout (commit 1cec4d3) gave
-0.282 dB at tt (build/work/drvlay2/ne_tt0), the reference for the steps below.
1. Floor plan: each segment's tail part (tails, RE units, vss strap) moved beside its pair
   part instead of under it, segment pitch 29.5 -> 17 um, block 92 x 599.6 -> 186 x 399.8
   um; the buses and rails no longer cross the tails' and RE's metal. Extracted txp 97.6
   fF (114.6), lmainp 63.8 fF (81.0); deemph_min -0.211 dB, swing 898.7 mVppd, deemph_max
   17.81 dB, rl_min 10.34 dB at tt.
2. Base buses one Via3 cut wide (0.34 um, was 0.5 / 0.6) and output rails 2 um (was 3):
   txp 94.2 fF, lmainp 59.7 fF; deemph_min -0.213 dB (no change within the run's
   resolution).
3. The collector straps moved from 0.58 um to 1.68 um above the ea bar they ran beside
   (18.7 fF of txp to ea): txp to ea 11.2 fF, txp 89.3 fF; deemph_min -0.198 dB.
4. The ea bar 0.8 um (was 1.56) with its strap beside the txp rail instead of under it, and
   the Metal3 stub out to the pre bus only in pre segments: txp 88.6 fF, lmainp 58.6 fF;
   deemph_min -0.200 dB at tt. This is the committed layout. At tt / ss_hot / ss_cold /
   ff_cold (`--corner tt,ss_hot,ss_cold,ff_cold -j 2`, about 5 CPU minutes with rl):
   deemph_min -0.200 / -0.326 / -0.208 / -0.144 dB against -0.282 / -0.468 / -0.285 /
   -0.191 dB for the single column on the same decks (build/work/drvlay2/ne_4c and
   base_3c); swing 898.8 / 934.2 / 936.0 / 853.9 mVppd, deemph_max 17.84 / 17.88 / 17.87 /
   17.87 dB, rl_min 10.53 / 9.07 / 9.89 / 11.14 dB (single column 10.03 / 8.74 / 9.43 /
   10.63 dB).
The figures follow the two removal runs above within about 0.01 dB: about a quarter of
the base nets' wiring and a quarter of the outputs' is gone, about 0.08 dB gained. What is
left is mostly per segment (the pairs' base, emitter and collector metal under the buses
and rails, the alternate emitters' bar, the rails' and buses' fringe to the substrate),
and even all of the base nets' or all of the outputs' wiring removed did not close the
row alone. Reaching 0.07 dB of margin would take both loads down to about a quarter of
what the single column had, which no redrawing of these parts reaches; the candidates
left are in the schematic (the base nets' drive: CC against the bases' and wires'
capacitance, RD), outside the layout.

## Status
Closed by a change outside the layout (see "Attempts on the tap drive" below): carve_mux4's
loads 121 -> 60.5 ohm with its tail doubled, and CCM 1 -> 1.75 pF. On the drawn driver
(this layout with the taller CCM), extracted, `signoff sim signoff/quadcarve.toml nearend
rl --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` (build/h1/ne_4c): deemph_min
-0.080 / -0.081 / -0.087 / -0.040 dB at tt / ss_hot / ss_cold / ff_cold, within the row's
0.1 dB at every corner (13 mdB of margin at ss_cold, the least). The four layout attempts
above stay as they were: best -0.198 dB at tt with the 121 ohm source.

## Attempt on the level shift (schematic side, not kept)
The coupling capacitors CCM and CCA four times larger (m=4 in the schematic and in a copy
of the single-column extraction, without the larger plates' own parasitics), so that
their division against the base nets (CC / (CC + C_base)) comes nearer the level
shift's DC ratio RLS / (RD + RLS) = 0.966: deemph_min -0.144 dB at tt (from -0.282)
but -0.850 dB at ss_hot (from -0.468), nearend through signoff sim on a scratch copy.
The slower creep of the larger capacitors through RD (about 7 ns) moves the run level
at ss_hot; not kept. Status: open, on signoff/pending with these figures.

## Attempts on the tap drive (schematic side)
What the deficit is, from the taps-off deck on the committed extraction (run alone by
ngspice with signoff's .spiceinit, waveforms written; build/h1/s0): at tt the last bit of
a run (bit 15, its successor opposite) sits 11.6 mV under the settled run level (bit 14,
449.7 mV of v(txp) - v(txn)), and the isolated bits sit at that same level: the next edge has
already begun inside the window (80 % of a UI after the crossing is 20 ps before the next
crossing; the pad edge was 41 ps 10-90 %, 1 % of it 32 ps before its crossing). The late
part of the bit is the next edge's start, not the own edge's tail. That edge starts at
the tap input: the main input pin rose 10-90 % in 59 ps behind the 25 ps source and
120 ohm: from the pin's 24 ps tail it carries about 0.23 pF, CC in series with about
0.3 pF of base net (16 switching bases and 59 fF of wire). At ss_hot a second part: the pairs' base current
through RD leaves the base nets 0.149 V apart at DC against about 0.21 V through CC
(0.286 V at the input), and the run starts from an operating point, so the AC-coupled part
carries a start-up offset that decays with RD (CC + C_base), about 2 ns: rising and
falling pad crossings 7 ps apart (33.6 and 26.0 ps after the source's boundary).
Sensitivity runs on copies of that extraction, taps-off deck alone, deemph_min at tt /
ss_hot / ss_cold / ff_cold (committed: -0.200 / -0.326 / -0.208 / -0.144 dB; these copies
reproduce it to 1 mdB):
5. Tap sources 80 ohm (carve_mux4 loads lowered, its swing kept): -0.102 / -0.106 /
   -0.103 / -0.058 dB. Just outside at three corners; 100 ohm gave -0.115 / -0.206.
6. RD, RLS and RPU at twice the width (half the resistance, the same 80 mV shift, half the
   base-current drop): -0.459 dB at ss_hot with 120 ohm, -0.190 with 80 ohm. Worse: the
   base-net swing grows after a run while the fast part through CC does not, so the run
   edges cross later (29.6 ps); not kept.
7. Neutralising capacitors, 20 or 50 fF from each main base net to the output of the
   same sign, with 80 ohm: -0.118 / -0.110 and -0.154 / -0.161 dB at tt / ss_hot. Worse:
   they load txp and txn and couple the base edge straight to the pads; not kept.
8. CCM and CCA 1.5 or 2 times larger with 80 ohm: -0.089 / -0.121 and -0.084 / -0.147 dB
   at tt / ss_hot. Helps tt, hurts ss_hot (the start-up offset above grows with CC).
9. Tap sources 60 ohm: -0.095 / -0.069 / -0.099 / -0.054 dB; 50 ohm -0.073 / -0.055 at
   tt / ss_hot. Within the row but with 1 to 5 mdB at tt and ss_cold.
10. 60 ohm and CCM alone larger (CCA kept): 1.5 pF -0.060 / -0.077 / -0.092 / -0.048 dB;
   2 pF -0.065 dB at ss_cold, -0.098 at ss_hot; 1.75 pF -0.051 / -0.083 / -0.065 / -0.046
   dB, chosen. (Source edges of 15 ps instead of 25 ps, a bench change and not made, gave
   -0.039 dB at tt with 120 ohm: the edge at the tap input is what matters.)
11. The design (committed with this note): carve_mux4's RLP, RLN w 8 um (60.5 ohm at tt),
   output tail 96 units (4.8 mA), RCM 2.5 ohm, data and steering pairs Nx=3 (1.6 mA an
   emitter), so its 290 mV swing stays; nearend.sp and rl.sp take 60 ohm sources; CCM
   25.8 x 45.1 um, about 1.75 pF, drawn taller in layout/ffe_driver.py (block 186.0 x
   419.1 um, DRC 0 and LVS matched, `signoff run signoff/driver.toml --only drc,lvs,pex`).
   Extracted lmainp 68.5 fF, lmainn 70.2 fF (58.6, 60.3: the larger bottom plate is on the
   base net), txp 88.6 fF. nearend and rl on the extraction at the four corners
   (build/h1/ne_4c): deemph_min -0.080 / -0.081 / -0.087 / -0.040 dB, swing 899.9 / 937.2
   / 937.3 / 853.9 mVppd, deemph_max 18.00 / 18.00 / 18.01 / 18.04 dB, rl_min 10.85 / 9.48
   / 10.22 / 11.42 dB (all rows met); forward VBC of the pairs at most 0.355 / 0.391 /
   0.380 / 0.325 V. The row is closed. The bench keeps 60 ohm at every corner (as it
   kept 120); with 65.5 ohm, the loads' ss value, a copy of this extraction gave -0.090
   dB at ss_hot and -0.077 dB at ss_cold (the figure moves by about 0.01 dB either way). carve_mux4_tran.py at the four corners on the new
   cell: 0 errors of 127, eye 630 / 614 / 668 / 592 mV, data pairs' forward VBC at most
   0.353 / 0.366 / 0.384 / 0.329 V (0.4 V limit), cell supply 7.62 / 7.34 / 7.44 / 7.76 mA
   (5.25 / 5.10 / 5.14 / 5.33 before); with --startup it settles within 2 % by 11.6 / 16.9
   / 11.4 / 8.7 ns, 1 to 3 ns after the driver on the same bias line. The copies' -0.051 dB at tt became -0.080 on the
   drawn block: 10 fF more on each main base net from the taller plate.
Not done: CCM's bottom plate (Metal5) facing the tap input instead of the base net, which
would move its parasitic onto the 60 ohm source. On a copy of this extraction, 10 fF moved
from each main base net to its tap input gave -0.086 dB at ss_cold (-0.087 without), so it
was not drawn. What is left at tt and ss_cold is the next edge's start in the window.
