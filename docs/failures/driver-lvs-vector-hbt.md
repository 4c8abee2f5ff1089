# ffe_driver: npn13G2v bus instances vanish from xschem's LVS netlist

## What was seen
xschem's LVS netlist of ffe_driver (`--tcl 'set lvs_netlist 1'`, written into build/work)
held a bare `?` line for the tail bus QT[15:0] of the first schematic (written with
El="1 m=22"), and `?` lines again for every npn13G2v bus instance after the tails were
written as QTA[15:0] Nx=8, QTB[15:0] Nx=8 and QTC[15:0] Nx=6: no tail, no vgh unit and no
level-shift sink reached the LVS netlist. The scalar vgh device of the first schematic
came out, but as `le={ 1 m=10 * 1.0e-6 } ... m=1`, a wrong multiplier.

## Cause
The npn13G2v symbol's lvs_format is a tcleval expression (it computes le from El); xschem
does not evaluate it for a vector instance and writes `?`. El="1 m=N" put the multiplier
inside that expression instead of into Nx.

## Fix
Every npn13G2v in ffe_driver is a scalar instance with its multiplier in Nx: QTA0..QTA15
and QTB0..QTB15 (Nx=8), QTC0..QTC15 (Nx=6), QGHA and QGHB (Nx=5), QLS0..QLS5 (Nx=1). The
LVS netlist then has 48 tail lines, `QQTAk tck vb tek vss npn13G2v le=1e-06 we=120.0n m=8`
(m=8, 8, 6 per segment: 352 units), and the npn13G2 pairs, which are a bus of Nx=1
devices, come out as `le=900e-9 we=70.0n m=1`. The LVS netlist is not committed.
