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
None yet. Even with no wiring at all on the base nets, or none on the outputs, the
figure (-0.107, -0.120 dB) stays just outside the row, so narrowing the buses or the
rails (their fringe dominates) would not close it.
The buses and rails are as long as the stack (16 x 29.5 um), wherever they are fed
from, so the candidates are a shorter segment (the RE units beside the tails and the
switches beside the pairs would bring it near 15 um and halve both), the buses kept
off the segments' tail metal, or a driving point of lower impedance for the base
nets (a schematic change).

## Status
Open, no attempt made yet on the layout; the row deemph_min stays unmet on the
extraction at tt.
