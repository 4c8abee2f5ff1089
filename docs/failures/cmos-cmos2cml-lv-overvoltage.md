# cmos2cml: its lv driver nodes rose above vdd and fed current into vdd

## What was seen
benches/cmos2cml_tran.py on the schematic before this change (drivers M5-M8 into the
compensated divider R1/R2 to vcc, nothing else on dp/dn): dp and dn sat 30 mV above vdd
while high and peaked at 1.30 V (tt) and 1.34 V (ff_cold) during edges, against the lv
rating of 1.2 V + 10 % (1.32 V); the cell pushed about 23 uA back into vdd at tt. With
vdd off and vcc on, the divider (32 kohm from vcc) pulled dp and dn up until the
PMOS drain-well diodes conducted into the dead vdd rail.

## Cause
The divider always carries current from vcc into the driver node (the base sits near
0.75 vcc, above any driver level). While a driver is high its PMOS has to sink that
current into vdd, so the node rises above vdd and the cell feeds vdd; with vdd off
nothing holds the node down.

## Fix
R8 and R9 (5 kohm rppd) from dp and dn to vss take 200-250 uA out of each driver node
at its high level, more than the divider's 80 uA at most, so the PMOS always sources
and the node stays below vdd; with vdd at 0 V the node is held at vcc x 5 / 37 (0.33
to 0.34 V), under a diode drop. Measured (cmos2cml_tran, schematic): lv devices at most
1.25 V tt, 1.20 ss_hot, 1.22 ss_cold, 1.30 V ff_cold across any two terminals; dp/dn
peak 1.17 V at ff_cold (vdd 1.26 V); 182 uA drawn from vdd at tt, none fed back; with
vdd held at 0 V, 2.7 uA (tt) to 8.9 uA (ff_cold) of PMOS subthreshold current reach
the dead vdd rail. Cost: about 180 uA more from vdd a cell (1.6 mA for nine), and the
base swing falls from 0.32 V to 0.24-0.29 V (still 7.5 kT/q or more). The largest VCE
of the switching pair rises to 1.37 V at ff_cold (rating 1.4 V), because the base high
level follows the lower driver high level.
