# cml_div2r: the reset overpowered the slave latch and saturated its hold transistor

**Seen.** cml_divrst sank about 0.7 mA from the slave's sn through 2 kohm and an hv NMOS
(benches/power_seq_tran.py, schematic): sp - sn 0.55 V at ss_cold and 0.63 V at ff_cold, the
forward VBC of the slave's hold transistor Q3 at its terminals, more at the inner junction.

**Cause.** A static current on one slave output must beat the slave's data pair in the
slave's transparent phase (0.4 mA into sp while the master reads m = 0), so it is more than
0.4 mA; in the hold phase the same current adds to the hold pair's 0.4 mA on sn, and sn
falls 0.5 to 0.8 V below sp: the hold transistor (base sp, collector sn) saturates. No
static current does both.

**Attempts** (a scratch bench under build/work: cml_div2r with the I clock at L2 from
50 ohm, the bias stand-in of benches/cmlbench.py, 60 fF on each output, 2 ps step; the new
cml_divrst, a pair clocked by the I clock):

| force tail | result |
|---|---|
| 14 units, 143 ohm emitter rppd, 40 um hv NMOS switch | 0.48 mA (the switch's resistance takes the 0.1 V): the divider kept dividing in reset at tt |
| 16 units, 125 ohm, 80 um switch | held at tt; the switch's gate (1 kohm from div_rst) took so long to discharge that a release while I was low started the divider one I period late |
| 8 units, no emitter resistor, 20 um switch | 0.40 mA: the divider kept dividing |
| 8 units, 48 um switch | held (0.81 mA tt, 0.54 mA ss_hot); sp - sn fell to 32 mV at the ss_hot clock edges |
| 8 units, 64 um switch | held at four corners; the tail's inner VBC 0.65 V at ss_cold (tail-unit limit 0.62 V) |

**Fix.** cml_divrst (cells/cml_divrst.sch) forces the slave only while the slave is
transparent: QA (collector sn, base on the slave's transparent clock) and QB (collector vcc)
steer 16 units (two npn13G2v Nx=8 on vb, no emitter resistor) through a 48 um hv NMOS on
div_rst; in the hold phase a second pair (QC to vcc, QD to sp, 2 units) takes about 0.1 mA
from sp, so the slave holds s = 1 at about 0.23 V instead of its full swing. The master,
with its bias right, holds m = 0 at its full swing. Figures per corner: the cell's header
and spice/capture.spice (cml_div2r).
