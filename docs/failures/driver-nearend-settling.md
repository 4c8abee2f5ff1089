# Near end: the driver settled, its level shift flattened, and the corner spread left

**Asked.** The near-end figures read once the driver has settled (five of its slowest
time constants, or from a balanced start), over PRBS7 and a run of 31 equal symbols;
deemph_min within -0.1 to +0.1 dB at every corner (the row), aimed at -0.05 to +0.05 dB;
the droop of the run level over 31 symbols at most 1 % of it; the AC common mode at the
pads at most 12 mV rms (tx_ac_common_mode); the 20-80 % edge at most 40 ps.

**The bench before.** benches/nearend.sp read its bits 1.9 to 2.8 ns after an operating
point, before the level shift's capacitor CC had settled through RD (1.6 kohm, about 3 ns
for main): at ss_hot the same bits five pattern periods later gave -0.153 dB against the
-0.088 dB it read, and a start balanced for CC did not settle the run level either. It
also put the far end's 180 fF at the pads beside pad_esd's own 180 fF.

**The bench now** (benches/nearend.py): an operating point with every live tap input at
the midpoint of its levels (the level shift and the pairs' temperatures balanced), 50
bits of PRBS7 (5 ns, five of the flattened level shift's 1 ns), then one PRBS7 period and
runs of 31 ones and 31 zeros measured. The load is the reference load of a transmitter's
output figures, 50 ohm per side to vcc: what a matched line presents at the pads. Two
other loads were read and not taken (tt, taps off, the cells before this change): the
channel itself, whose connector (5 mm at 65 ohm, 200 fF) reflects into the first UI,
deemph_min +0.48 dB and a 67 mV drift over the run of 31 zeros; the far end at the pads,
whose 180 fF doubles the pads' capacitance and gave -0.153 dB at ss_hot settled.

**Seen on the cells before this change** (their extraction with the wires at the typical
resistance), settled, into 50 ohm (ss_hot / ff_cold):
deemph_min -0.043 / +0.058 dB; droop 10.0 mV (2.12 %) / 1.0 mV; AC common mode 10.08 /
13.76 mV rms; at tt and ss_cold deemph_min +0.015 / +0.010 dB, droop 0.21 / 0.41 %, AC
common mode 12.09 / 12.16 mV rms.

**Cause of the droop.** The conducting pairs' base current (16 pairs, about 80 uA at
ss_hot) flows through RD on the high side only; CC holds the edge's level and lets it go
with RD x (CC + bases), about 3 ns: a 30-UI shelf. Not the pairs' self-heating: with
their thermal nodes held (selft = 0 on the 64 pair HBTs, measurement only) the droop at
ss_hot was 9.4 mV against 10.0.

**Cause of the common mode.** At each crossing the pairs' shared emitters dip by about
half the base swing and the tail takes that charge from the emitter node's capacitance
(the switches' drains, the tails behind the switches' channel) instead of from the
collectors: a positive spike on both outputs at every edge (about +38 mV at tt), then a
dip as the node recovers. Halving the switches (w 20 um) took ff_cold from 13.9 to 9.0
mV rms; so did a smaller input swing (a resistor across the tap inputs, swing x 0.8:
10.7 mV). A 20 pF ideal capacitor on vb (measurement only) left it unchanged.

**Tried**, first on the cells' extraction edited by hand (its wires at their typical
resistance), benches/nearend.py by hand; dB, % of the run level, mV rms; ss_hot | ff_cold:

| change | deemph_min | droop | AC common mode |
|---|---|---|---|
| none (RD 1.6 kohm, sinks 0.165 mA, switches 40 um) | -0.043 / +0.058 | 2.12 / 0.23 | 10.08 / 13.76 |
| RD 480 ohm, sinks 0.67 mA, RPU 430 ohm, RLC 840 ohm | -0.099 / +0.091 | 0.39 / 0.47 | 8.39 / 13.91 |
| the same, switches 30 um | -0.123 / +0.043 | 0.39 / 0.41 | 7.22 / 11.64 |
| the same, switches 20 um | -0.146 / -0.004 | 0.38 / 0.37 | 5.96 / 8.97 |
| the same, 40 um, a resistor across each tap's inputs (swing x 0.8) | -0.158 / +0.041 | 1.59 / 0.70 | 5.84 / 10.70 |
| RD 480 ohm, CC doubled (ss_hot only) | -0.084 | 0.72 | 9.35 |
| RD 630 ohm, sinks 0.54 mA, switches 30 um | -0.103 / +0.055 | 0.87 / 0.41 | 7.77 / 12.15 |
| RD 860 ohm, sinks 0.38 mA, 40 um | (not run) / +0.115 | (not run) / 0.41 | (not run) / 14.94 |
| the same, switches 30 um | -0.085 / +0.063 | 1.37 / 0.38 | 8.31 / 12.53 |
| the same, switches 24 um | -0.104 / +0.036 | 1.37 / 0.37 | 7.41 / 11.00 |
| the same, 30 um, 20 pF ideal on vb (measurement only) | -0.061 / +0.106 | 1.11 / 0.22 | 8.39 / 12.80 |
| main's sink replaced by RLC to vss (a divider matched to the base net, RD 480 ohm) | -0.061 / +0.198 | 2.58 / 0.44 | 8.14 / 16.34 |
| the same, switches 30 um | -0.082 / +0.128 | 2.60 / 0.40 | 7.05 / 13.62 |

then drawn (layout/ffe_driver.py, DRC clean and LVS matched each time), its extraction
with the wires at each corner's temperature, switches 32 um; the pairs' largest terminal
VCE at ss_cold from benches/ffe_driver_vbc.py (rating 1.4 V):

| level shift | deemph_min | droop | AC common mode | VCE at ss_cold |
|---|---|---|---|---|
| RD 856 ohm, sinks 0.38 mA, RPU 814 ohm, RLC 1.55 kohm | -0.088 / +0.067 | 1.39 / 0.37 | 8.31 / 12.55 | (not run) |
| RD 998 ohm, sinks 0.335 mA, RPU 956 ohm, RLC 1.84 kohm | -0.074 / +0.074 | 1.62 / 0.35 | 8.63 / 12.88 | 1.427 V |
| RD 998 ohm, sinks 0.27 mA, RPU 1.15 kohm, RLC 2.2 kohm | -0.097 / +0.034 | 1.44 / 0.28 | 8.12 / 11.63 | 1.370 V |
| RD 1.26 kohm, sinks 0.214 mA, RPU 1.45 kohm, RLC 2.8 kohm | -0.080 / +0.046 | 1.73 / 0.24 | 8.57 / 12.14 | 1.389 V |
| **RD 1.6 kohm, sinks 0.165 mA (as before)** | **-0.079 / +0.033** | **2.14 / 0.21** | **8.65 / 11.84** | see below |
| the same, switches 28 um (the extraction edited) | -0.091 / +0.021 | 2.15 / 0.20 | 8.06 / 10.98 | |

What the tables say. A smaller RD flattens the run (0.4 % at 480 ohm) but widens
deemph_min's spread over the corners from 0.10 dB to 0.15 to 0.19 dB: the base-current
shelf grows with the hot corner's lower beta and had been lowering ss_hot's runs, where
the isolated bit, read at 55 to 80 % of its UI, is slowest (20-80 % edges 23.7 ps at
ss_hot, 17.4 at ff_cold). A smaller RD needs a larger sink for the same shift, and the
shift is bounded from above by the off pair's VCE at the cold corner (the shift adds to
VBE across it: 1.427 V at 0.335 mA) and from below by ss_hot's deemph_min and the pairs'
inner VBC; a lower shift also lowers the common mode at the fast corner. Narrower switches
and a smaller swing lower the common mode and the fast corner's deemph_min, but the slow
corner's with it (the emitter node's recovery also peaks the edge). No setting of these
(RD with its sinks and shift, the switches, the swing, vb's stiffness) meets deemph_min
within 0.05 dB at every corner, the 1 % droop and the 12 mV common mode together: with the
droop under 1 %, ss_hot's deemph_min leaves the row or ff_cold's common mode exceeds 12 mV.

**Taken**: the level shift as it was (RD 1.6 kohm, sinks 0.165 mA) and the switches at
32 um, which keeps both rows: deemph_min and the AC common mode. On the drawn cell (its
extraction with the wires' resistance at each corner's temperature), tt / ss_hot /
ss_cold / ff_cold: deemph_min -0.006 / -0.079 / -0.012 / +0.033 dB (before: +0.015 /
-0.043 / +0.010 / +0.058 with 40 um switches and the wires at typical); droop 0.9 / 10.1 /
1.8 / 0.9 mV, 0.20 / 2.14 / 0.38 / 0.21 %; AC common mode 10.42 / 8.65 / 10.47 / 11.84 mV
rms FFE off, the worse of the two settings at every corner (post 7: 7.79 / 6.32 / 7.75 /
8.99; before 12.09 / 10.08 / 12.16 / 13.76); slowest 20-80 % edge 20.2 / 23.7 / 20.9 / 18.2
ps; swing 900.1 / 945.5 / 938.6 / 853.6 mVppd; deemph_max 18.00 / 17.63 / 18.01 / 18.10 dB.

**Status.** deemph_min, swing, deemph_max, tx_transition_time and tx_ac_common_mode met at
every corner on this bench. Open (driver_level_shift_shelf on signoff/pending): the shelf
at ss_hot, 2.14 % over 31 symbols against the 1 % aimed at, and deemph_min's aim of 0.05
dB at ss_hot, with the attempts above. What is left to try: a level shift that takes the
base current off RD (emitter followers do not fit: their 0.9 V shift puts the off pair's
VCE near 1.8 V against npn13G2's 1.4 V), a shift that follows temperature (larger hot,
smaller cold), a tail node with less capacitance (the switch below the tail units).
