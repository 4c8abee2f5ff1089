# cmos_ser2 (24 MOS): first sizings drew more current than the 40-MOS cell

## What was seen
The C2MOS cell drives y straight from its multiplexer stacks, so its ck input carries
the stacks' clocked devices as well as the local ckb inverter: 13 to 18 fF against 7.5
to 9.5 fF for the 40-MOS cell (cmos_ser2_tran --cin, tt). Variant netlists of
cells/cmos_ser2.sch (latches n 0.4 / p 0.8 um unless said), tt:
- d1: multiplexer n 2.5 / p 6 um on the branch that waits for ckb and n 3 / p 5 on the
  other, ckb inverter 2 / 4 um, cmos_ckbuf's last stages 12 / 24 um:
  benches/ser_32to8_tran.py 1,187 uA from vdd (the 40-MOS cell 1,048 uA on the same
  words), ck2 to q 62-104 ps.
- c1: the branches that ck opens directly made small (n 2, p 4 um) and the ckb ones
  large (p 6, n 3 um): ck to y spread 66-102 ps, but those fast transitions followed
  ck's 89 ps slope, y rising in 153 ps 10-90 % (cmos_ser2_tran, rank 2).
- e1 (n 2 / 2.5, p 5 / 4 um, ckb inverter 1.5 / 3 um, buffer 10 / 20 um): 1,007 uA,
  q rise / fall 150 / 124 ps; g1 (n 2.5, p 5 um both): 1,032 uA, 124 / 108 ps;
  h1 (n 2, p 4 um, ckb inverter 1.2 / 2.4 um): 949 uA, 150 / 121 ps, ck2 to q 66-127 ps.

## Cause
Every um of gate on a cell's ck costs about 17 uA over the 25 cells at their clock
rates, with the buffers that drive it; the multiplexer's stacked devices have to be
twice the width of the output inverter they replace for the same drive, and its fast
half of the transitions follows the slope of ck.

## Fix
Kept: multiplexer n 2.5 / p 5 um on both branches, ckb inverter 1.2 / 2.4 um,
cmos_ckbuf 10 / 20 um (true output) and 8 / 16 um (inverted). ser_32to8_tran at tt:
982 uA (6 % below the 40-MOS cell at each corner), q rise / fall 124 / 108 ps (94 / 88
with the 40-MOS cell), the 1.25 GHz clock to q 448-513 ps (512-585). The figures at four
corners are in cells/cmos_ser2.sch. Not met: the current is 6 % lower, not
in proportion to the 40 % fewer devices, and q's edges are slower than before.
