# bias_gen: en low shorted the reference pin; a first switch was too weak

**Seen.** In the first bias_gen, en low turned on MSI, an hv NMOS from iref to vss,
and MSM from vbm to vss: every tail was off, but the reference source was shorted
(benches/bias_gen_op.py: iref at 0.044 V with en at 0 V, tt).

**Fix and the dead end on the way.** MSI is gone; en low now opens an hv PMOS switch MPS
in the collector of the helper QF and MSM still pulls vbm (and through the line
resistors every line) to vss. The reference current then flows through QF's
base-emitter junction into MSM, so iref sits one VBE above vss, about 0.9 V (bounded,
as a current source wants). The first MPS, w 5 um, l 0.45 um, carried only 92 uA at
175 mV at ss_hot (hv PMOS, 100 C): QF saturated at its collector (0.83 V) and the
loop gain fell to -15.6 dB (benches/bias_gen_ac.py, ss_hot). At w 60 um (10 fingers)
the switch drops under 0.1 V (QF's VCE 1.52 V at ss_hot), and the loop has its gain and margin at every corner.

**Not in the tree yet.** The switch was built into the same revision of bias_gen as the
486 fF compensation capacitor, which was reverted for its start-up time
(docs/failures/bias-loop-margin.md); without that capacitor it starts in 18.5 ns (to
1 %) against the committed cell's 17 ns. The committed bias_gen still has MSI: en low
shorts iref to vss. It goes in with the start-up circuit.
