# cml2cmos: no DC operating point with the divider behind it

## What was seen
benches/cml2cmos_tran.py at tt, ff_cold and ss_cold, with the first two cmos_div2 as
the load: "Transient op failed, timestep too small ... trouble with node vdd1" (the
dividers' supply); ss_hot happened to converge.

## Cause
The input is AC-coupled: at DC the capacitors are open, every self-biased stage sits at
its own switching point, and so did y (0.62 V at tt, identical p/n ratios in all three
stages). The divider's clock inverters then sat at mid-rail, with its transmission gates
and keepers half on, and its latches had no defined state to converge to.

## Fix
Stage 2 has its switching point above stage 1's (n 0.8 um against p 2 um at first;
1.6 um against 4 um in the final sizes). Its output at DC is then high and y is 0, so the
divider's operating point is defined. A lower switching point instead (p narrower) gave
the same DC definition but 52.5 % duty at tt; the higher one gave 49.7 % (50.1 % in the
final sizes).
