# Pre and post carving multiplexers at half the tail: half the swing, 87 % steering

Seen: the first cut of the pre and post carve_mux4's current split the output tail in two
halves of 48 units and tied the second half's base to vss for those two taps, with the
loads left at 60.5 ohm. Their swing into the driver halved to about 150 mV a side. On the
near-end bench with the pre and post tap sources at that swing (signoff sim
signoff/driver.toml nearend --corner tt --samples 0, extracted driver with the drawn
wires' resistance, pad_esd extracted, bias_gen schematic) the post 7 run level rose from
114.6 to 163.1 mVppd against a 902.9 mVppd taps-off swing: deemph_max 14.07 dB against
17.91 dB with the full swing. Per unit, post then takes (9 - 163.1 / 902.9 x 16) / 7 =
0.87 of its current: the alternate pairs do not switch fully at 150 mV.

Cause: the driver's pairs have no emitter degeneration, but 150 mV a side is about 2.9 VT
before the level shift; the conducting side's base current through RD (1.6 kohm) and the
drop in the base buses take some of it, and tanh of what is left gives the 0.87. The tap's
weight then depends on the corner through VT and the bus drops, and the range of the FFE
shrinks.

Fix: the loads are split as well (RLPA, RLPB and RLNA, RLNB, 121 ohm each; ports opb, onb).
Main ties the second halves to its outputs (60.5 ohm, 96 units, 4.8 mA); pre and post tie
them to vcc and the second tail half to vss (121 ohm, 48 units, 2.4 mA). That keeps the
300 mV swing into their 8 alternate pairs, half main's 16. On the same bench with the
sources back at 300 mV: deemph_max 17.93 dB, swing 902.9 mVppd, deemph_min -0.037 dB, with
pre held at vcc on both inputs (powered down at code 0). The lane at tt with this strap and
no other change (signoff sim signoff/quadcarve.toml lane --corner tt --samples 0, schematic
blocks, driver and pads extracted): 0 errors in 128 bits, 208.6 mVppd, 0.875 UI,
24.27 pJ/bit against 25.42 in run F.
