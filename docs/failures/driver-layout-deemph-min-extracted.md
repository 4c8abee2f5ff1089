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
Open after four recorded attempts on the layout: best figure -0.198 dB at tt (step 3),
-0.200 dB on the committed layout (step 4), worst corner ss_hot -0.326 dB; the row
deemph_min stays unmet on the extraction at every corner. Stopped on it in the layout.

## Attempt on the level shift (schematic side, not kept)
The coupling capacitors CCM and CCA four times larger (m=4 in the schematic and in a copy
of the single-column extraction, without the larger plates' own parasitics), so that
their division against the base nets (CC / (CC + C_base)) comes nearer the level
shift's DC ratio RLS / (RD + RLS) = 0.966: deemph_min -0.144 dB at tt (from -0.282)
but -0.850 dB at ss_hot (from -0.468), nearend through signoff sim on a scratch copy.
The slower creep of the larger capacitors through RD (about 7 ns) moves the run level
at ss_hot; not kept. Status: open, on signoff/pending with these figures.
