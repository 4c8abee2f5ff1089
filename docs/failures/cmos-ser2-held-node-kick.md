# cmos_ser2: held nodes kicked beyond the rails at their closing edge

## What was seen
benches/cmos_ser2_tran.py --hold (six cells with the clock stopping after an edge, the
input then changed against the held value; variant netlists of cells/cmos_ser2.sch
with other latch widths), ff_cold (vdd 1.26 V), how far each held node went beyond
its rail:
- latches with their clocked devices as wide as their data devices (n 0.4 / p 0.8 um)
  and the b2 inverter 0.5 / 1 um: b2 held high rose 135.8 mV above vdd (1.396 V to vss,
  over the lv rating of 1.2 V + 10 % = 1.32 V), bn held high 89.0 mV, an 46.0 mV;
  at tt b2 went 131.4 mV above vdd.
- clocked devices n 0.8 / p 0.8 um: 110.2 mV (bn held low, below vss); n 0.6 / p 0.6 um:
  103.7 mV (bn low); latch B2 at 0.8 / 0.8 um with a 1 / 2 um inverter: 80.4 mV (bn low).
- --still (DC points with the clock held) of the 0.6 / 0.8 and 0.8 / 0.8 variants:
  b2 settled at 0.71 V in the state the second rank and capture's xff stand in
  (ck low, a = b = 0), 35 uA a cell through the b2 inverter at ff_cold.

## Cause
bn and b2 are small nodes (B2's and the inverter's gates, 3 to 4 fF). When a latch
closes, its clocked pmos gives its channel charge and its gate overlap (ckb rising or ck
falling) to the held node, its clocked nmos the opposite; with a pmos twice the nmos the
pmos wins and a held high is pushed above vdd, with both equal the nmos's charge pushes
a held low below vss. Wider clocked devices leak more, which moves the DC points of the
held nodes (where the off currents and the next stage's gate leakage balance) to
mid-rail in some states.

## Fix
Clocked latch devices small and equal (n 0.3, p 0.3 um), the held nodes loaded by wider
gates: latch B2's data devices n 0.8 / p 1.6 um on bn, the b2 inverter 0.5 / 1 um.
--hold with that (and the multiplexer's nmos at 2 um): 50.6 mV at ff_cold (b2 high),
61.2 mV at ss_hot, 55.0 mV at tt, all within the 1.32 V rating (60, 180 and 120 mV
beyond vdd); the final cell's figures are in cells/cmos_ser2.sch. Cost: at ff_cold the
state the first rank stands in under div_rst (ck high, a = b = 0) draws 7.9 uA a cell
after a long stop (an settles at 0.88 V), against 1.5 uA with the wider clocked pmos.
