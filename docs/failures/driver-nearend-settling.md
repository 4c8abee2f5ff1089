# Near end: deemph_min read before the driver settles (open)

**Asked.** deemph_min within -0.1 to +0.1 dB at every corner, read once the driver has
settled (five of its slowest time constants, or from a balanced start).

**Seen.** benches/nearend.sp reads its bits 1.9 to 2.8 ns after an operating point. At
ss_hot, on the current cells (extracted driver and pads, bias_gen with vb_drv's 4.05 pF;
copies of the signoff run's deck by hand, taps off, scratch under /tmp):

| deck | run level (mVppd) | isolated bits (mVppd) | deemph_min |
|---|---|---|---|
| the bench as it is | 935.6 | 924.3 | -0.106 / -0.088 (before / after vb_drv's MIM) |
| the same bits five pattern periods (6 ns) later | 946.4 | 929.9 | -0.153 |
| a balanced start (every tap input held at vcc - 0.15 V until 0.3 ns, a source in series with each), the bench's bits | 942.2 | 933.3 | -0.083 |
| a balanced start, five periods later | 946.7 | 930.1 | -0.154 |
| vb_drv held by an ideal 0.8113 V source (measurement only), the bench's bits | 932.7 | 927.2 | -0.051 |
| vb_drv held, five periods later | 943.0 | 930.9 | -0.113 |
| a balanced start and vb_drv held, the bench's bits | 936.6 | 931.8 | -0.044 |
| a balanced start and vb_drv held, five periods later | 943.2 | 931.0 | -0.113 |
| the same with the thermal node of every one of the driver's 87 HBTs held at 0 K (self-heating off, measurement only), the bench's bits | 934.7 | 930.5 | -0.040 |
| the same, five periods later | 941.3 | 929.6 | -0.108 |

The main pairs' base differential (v(xdrv.lmainp) - v(xdrv.lmainn)) in the first
pattern period is +151 mV in the high run and -312 mV in the low run, and +231 / -236 mV
five periods later, for a +-300 mV input: the level shift's capacitor CC starts charged
to the operating point's state and settles through RD in about 3 ns (RD x (CC + bases)).
But neither a start balanced for CC nor an ideal vb_drv settles the run level: with
both, it still rises 6.6 mV (0.7 %) from the bench's bits to five periods later while the
isolated bits stay within 1 mV. The bias line is about 0.04 dB of the early reading
(vb_drv moves with the data, docs/failures/nearend-deemph-min-bias-line.md) and 0.04 dB of
the settled one, and the HBTs' self-heating none of it. A scan of every node of the
driver at the same phase of the pattern (inside the 1111 run) in the second and the
seventh pattern period (balanced start, vb_drv held; 785 nodes) finds the base nets
moving most: lmainp +27 mV, lmainn -20 mV, the main pairs' emitters +25 mV, lpostp +16 and
lpostn -16 mV, the tails' collectors +10 mV; the vgh and bias nodes move under 10 mV. So
the level shift keeps settling for several ns even from a balanced operating point: its
periodic state under the pattern is not the balanced one, and the run level follows the
base differential. Why the periodic state differs (the base current's dependence on the
input and on the pairs' temperature are the readings to test) is not traced. Settled, the isolated bits stay 1.3 to
1.7 % under the run level.

**Tried** (the same ss_hot deck, five periods later):

| change | deemph_min |
|---|---|
| none | -0.153 |
| RD, RPU, RLC halved (widths doubled), the sinks doubled (QLS m=2, RLE m=8): the same 0.26 V shift at half the shelf and half the time constant | -0.186 |
| the same by four (QLS m=4, RLE m=16; 3 mA more from vcc) | -0.240, settled from the first period |
| main's CC halved (CCM 22.55 x 25.8 um) | -0.192 (-0.072 at the bench's bits) |
| main's CC doubled (45.1 x 51.6 um) | -0.088 (-0.156 at the bench's bits); -0.128 eleven periods (13.2 ns) later: still settling, towards the same |
| main's CC doubled with RD and RPU halved and the sinks doubled (RLC kept, 3 kohm): the same RD x CC | -0.154, and -0.154 eleven periods later: settled (-0.106 at the bench's bits) |

A smaller RD settles sooner but lowers deemph_min further (why is not traced: the
sinks' larger collector capacitance on the base nets behind a smaller RLC is one
candidate). With RD x CC kept, the settled figure is the same -0.154 dB for half the RD
and twice the CC: the level shift's time constant sets when the bench's reading is
settled, not what it settles to. The shelf is not the whole of deemph_min's deficit: the
settled isolated bits sit 1.6 to 1.8 % under the run level whatever the level shift's
time constant, so the repair looks to lie as much on the isolated bit's own level (its
edges and the output's bandwidth at 55 to 80 % of the UI) as on the level shift (not
tried).

A last check, measurement only: the same decks with the near end's 180 fF per side
removed (the far end's capacitance, which the specification gives the far end and the
bench places at the pads) read +0.074 dB at the bench's bits and +0.042 dB five periods
later. The isolated bits' deficit is mostly the output's RC (the 25 ohm of the two
terminations in parallel into the pad, ESD and that 180 fF), about 0.2 dB at ss_hot; the
slow settling adds 0.03 to 0.065 dB to it.

At the four corners, the same bits five periods later (copies of the signoff run's decks
by hand, extracted driver and pads, bias_gen schematic):

| corner | with the 180 fF per side at the pads | without it (measurement only) |
|---|---|---|
| tt | -0.043 dB | +0.027 dB |
| ss_hot | -0.153 dB | +0.042 dB |
| ss_cold | -0.096 dB | +0.068 dB |
| ff_cold | +0.027 dB | +0.072 dB |

The specification gives the far end 50 ohm per side with 180 fF, and the pad pair its own
180 fF of pad and ESD (pad_esd, drawn and extracted, is in every deck); the near-end bench
puts the far end's 180 fF at the pads as well, where the lane's pads see the channel's
input instead. Which load the near-end rows are read into (the far end at the pads, the
channel, or a 50 ohm line) is a decision on the bench, still to be made and written down
with its reason; it is not made here.

**Status.** Open (nearend_unsettled on signoff/pending). The bench still reads its bits
early; a settled bench needs a flatter driver first, or the row is missed. Not yet run:
tt, ss_cold, ff_cold settled on these cells, a 31-symbol run, the bias line held by an
ideal source to separate its part (measurement only).
