# ffe_driver extracted: isolated bits below the run level with the taps off (deemph_min)

## What was seen
On the capacitance-only extraction the row was met (-0.080 / -0.081 / -0.087 / -0.040 dB
at tt / ss_hot / ss_cold / ff_cold, benches/nearend.sp, 60 ohm taps), but that extraction
does not hold the six Metal4 base buses' resistance (0.34 um, 278 to 351 um: 72 to 91
ohm) nor the single TopVia cuts (4.4 ohm a segment side). With it (layout/wire_resistance.py
on the same extraction, the same deck): -0.113 dB at tt and -0.194 dB at ss_hot.

## Cause
The bus resistance spreads the bases' edges along the stack, and at ss_hot the pairs ran
0.53 V forward at the inner junction, softly saturated, where the slow bases cost most.
Sensitivities at ss_hot (signoff's nearend deck by ngspice on copies of the extraction):
no bus resistance -0.088 dB; the main buses' resistance a sixth -0.111, the
pre and post buses' -0.189; 20 fF more on each main base net to vss -0.018 dB; 6 fF from
each main base net to the output its pairs switch -0.034 dB (5.7 mdB a fF).

## Attempts (ss_hot; on the resistance extraction / capacitance only)
1. Two TopVia1 and two TopVia2 cuts a side only: -0.199 dB.
2. All buses 2 um wide in place: -0.138 / -0.107 dB; each main base net +24 fF, 6 fF of it
   to the output it switches (the bus over the collector strap and stacks).
3. Main 1.8 um inside the main pairs, pre and post 0.8 um beyond the alternate pairs:
   -0.127 / -0.114 dB; lmainp to lmainn 4.6 -> 14.8 fF.
4. Main 0.8 um at x -/+2.0, pre and post 0.6 um at -/+13.6, -/+12.3, none over a collector
   strap (31.7 ohm to the farthest main base point, 47.8 post, 53.6 pre): -0.131 / -0.086
   dB. Kept (layout/ffe_driver.py).
5. Current sinks for the level shift, for the inner VBC (docs/failures/driver-vbc-inner-junction.md):
   out of soft saturation the pairs depend less on the bases' timing. With (4) and
   165 uA sinks, `signoff sim signoff/driver.toml nearend --corner C --samples 0`:

| corner | resistance extraction | capacitance only | schematic, no wire loads |
|---|---|---|---|
| tt | -0.017 dB | -0.006 dB | +0.066 dB |
| ss_hot | -0.066 dB | -0.025 dB | +0.122 dB |
| ss_cold | -0.008 dB | -0.001 dB | +0.086 dB |
| ff_cold | -0.024 dB | -0.009 dB | +0.067 dB |

## Status
Met on the resistance extraction at every corner, 34 mdB from the limit at ss_hot. The two
extractions differ by 10 / 41 / 7 / 15 mdB: a bench that simulates the drawn driver should
take build/pex/ffe_driver_rc.spice. The schematic, which carries no wire loads, is over
the row at ss_hot: the sink current was set on the extraction. Earlier attempts (the
single column, the 121 ohm taps, CCM's size, the tap sources) are in the commit log.
