# bias_gen: en low shorted the reference pin; a first switch was too weak

**Seen.** In the first bias_gen, en low turned on MSI, an hv NMOS from iref to vss,
and MSM from vbm to vss: every tail was off, but the reference source was shorted
(benches/bias_gen_op.py: iref at 0.044 V with en at 0 V, tt).

**Fix and the dead end on the way.** MSI is gone; en low now opens an hv PMOS switch MPS
in the collector of the helper QF and MSM still pulls vbm (and through the line
resistors every line) to vss. The reference current then flows through QF's
base-emitter junction into MSM, so iref sits one VBE above vss (bounded, as a current
source wants). The first MPS, w 5 um, l 0.45 um, carried only 92 uA at
175 mV at ss_hot (hv PMOS, 100 C): QF saturated at its collector (0.83 V) and the
loop gain fell to -15.6 dB (benches/bias_gen_ac.py, ss_hot). At w 60 um (10 fingers)
the switch drops under 0.1 V (QF's VCE 1.52 V at ss_hot), and the loop has its gain and
margin at every corner.

**Second short, through the start-up.** The start-up injectors (hv NMOS followers MI
into iref and MIV into vbm, both fed from vcq behind MPS) have their gate on the
start-up latch, which en low presets high for the next start. With MPS open they
conducted backwards, iref into vcq into vbm, and MSM held vbm at vss: iref at 0.046 V
with en at 0 V (benches/bias_gen_op.py, tt), the same short by another path. A diode
(QDI, npn13G2v El=2.5, diode-connected) in MI's drain blocks it.

**Now (in the tree).** en low: every line at 0.027 to 0.043 V, every test tail off
(0.1 nA at most, ss_hot), iref at 0.90 / 0.83 / 0.92 / 0.92 V (tt / ss_hot / ss_cold / ff_cold),
bias_gen's own supply current under 0.3 nA (benches/bias_gen_op.py, schematic
netlist). MLS is 10 um (from 2 um) so that enb, which now drives MPS's 60 um gate,
falls within the supply ramp. A start from en (en raised 20 ns after the supply)
settles as fast as the power-up (docs/failures/bias-slow-start.md).
