# ffe_driver layout: output rails and base buses heavier than the schematic's estimates

## What was seen
The first drawn ffe_driver (layout/ffe_driver.py at commit a908b7b: DRC clean, LVS match)
extracted (`signoff extract signoff/driver.toml ffe_driver`, Magic, capacitance only) with
143.5 fF of wiring on txp and 140.8 fF on txn, against the 30 fF per side the schematic
had carried as an estimate, and 57 fF of coupling between the pre and post base buses
(lprep to lpostp, lpren to lpostn). benches/rl.sp on that extraction (pad_esd still its
schematic), `signoff sim signoff/driver.toml rl`: rl_min_db 9.45 dB at tt and 10.26 dB at
ff_cold, against 11.87 and 12.88 dB on the schematic; the ss_hot run (9.61 dB on the
schematic) was stopped after 15 minutes in its operating point and not finished.

## Cause
The outputs run the full height of the sixteen stepped segments, about 470 um. On
TopMetal1, 4 um wide, that rail alone is about 46 fF to the substrate, most of it fringe
(the kit's Magic extraction rules: 5.6 aF/um2 and 37 aF/um of edge for TopMetal1), and
it ran 1.1 um beside the Metal4 main base bus (11 fF of coupling). The pre and post
base buses ran side by side, 0.5 um apart, over the same 470 um.

## Fix
Rails moved to TopMetal2, 3 um wide (3.2 aF/um2, 31 aF/um; 48 mA at 16 mA/um for the
17.5 mA of the worst case), the vcc rail that ran beside them moved down to TopMetal1,
and the pre and post buses of each side put 2.65 um apart on either side of the
alternate pair. Extracted (commit cdc9c77): txp 114.6 fF, txn 113.7 fF, pre to post
coupling 16.1 and 15.2 fF. What remains on txp and txn is mostly the rail's fringe and
the sixteen collector straps and via stacks (about 1.5 fF a segment); the return-loss
figures on this extraction are in the header of layout/ffe_driver.py.

## Status
Rail fixed as above. Later the rails were shortened with the segment pitch (the tail
parts drawn beside the pairs, 29.5 -> 17 um) and narrowed to 2 um, and the collector
straps moved off the alternate emitters' bar: txp 88.6 fF, txn 86.1 fF extracted; two
mirrored columns of eight were weighed and not drawn (the reason is in the header of
layout/ffe_driver.py; the figures per step in driver-layout-deemph-min-extracted.md).
