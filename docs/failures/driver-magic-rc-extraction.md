# ffe_driver: Magic's resistance extraction leaves the HBTs off its resistive networks

## What was seen
`signoff extract` on ffe_driver with `parasitics = "rc"` on the cell (Magic 8.3 revision
629, signoff's script: `extresist all`, `ext2spice extresist on`) wrote a netlist that
signoff accepted without a message, but Magic's log (build/signoff/.../rc/extract.log)
holds, on the drawn driver of this commit:
- `Missing gate connection of device at (517 -51494) on net w_517_n51494`, once for each
  of the 64 pairs (16 on each main base net, 8 on each pre and post base net), then
  `Warning:  Orphaned node "w_517_n51494#" arbitrarily attached to "w_517_n51494.t0"`
  for each of the six base nets;
- `Error in extracting node a_n694_n1800#` and 45 more such nodes (at the switches' and
  the tails' devices, about three a segment), 64 `Missing terminal connection of device
  ...`, 450 `Missing substrate connection of device ...` and 386 more `Missing gate
  connection` lines on one other net;
- `Nets extracted: 225 (0.355450)` of `Total Nets: 633`.
In the netlist every pair stays on its net's name (`XQMB_3_ txp lmainn em3 vss npn13g2
nx=1`): lmainn's four resistors join pieces of its bus to each other and to the port, none
reaches a base; tc<k> carries no resistor at all. So the Metal4 base buses, the collector
stacks and the tail wires carry no resistance where the devices are, which is what the
extraction was wanted for. `signoff help drawn` says as much: the npn's wires get no
resistance in Magic's extraction.

## Cause
Magic's resistance extraction follows device terminals it knows for MOS devices (gate,
source, drain); the kit's npn13G2 and npn13G2V are devices it extracts with its own
generator, whose terminals it does not find on the resistive network, so it hangs them
on an arbitrary point of each net (the "orphaned" node).

## Stand-in
The project's own: signoff's capacitance extraction (every wiring capacitor kept), with the
resistance of the named wires put in by layout/wire_resistance.py from the table that the
layout script writes with the GDS (layout/ffe_driver_wires.py: each piece's drawn width,
length and cut count; the kit's typical sheet and via resistances), then merged by
layout/merge_parallel.py: build/pex/ffe_driver_rc.spice, the netlist signoff/driver.toml
names (`make layout`). tests/test_wire_resistance.py checks the script, and
tests/test_layout_ffe_driver.py that the table holds the cuts and widths the GDS has.
Not covered by the stand-in: the resistance of wires outside the table (vss, vcc, vb,
the gates, the MIM plates), and any temperature coefficient of the metals (the kit's file
gives one value).
