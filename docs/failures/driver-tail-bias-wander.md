# ffe_driver: switched tails pumped the bias line, levels followed the data

## What was seen
First design of cells/ffe_driver.sch: 32 pairs, each with its own tail (22 npn13G2v
units over 90.9 ohm), a tail turned on or off by a CMOS transmission gate from `vb` to its
base with a pull-down when off. benches/ffe_driver_tran.py at tt, FFE off:

- the settled levels depended on the pattern: 863 mVppd on the last bit before a change,
  896 mVppd on the first bit after one, 890 mVppd in runs; the DC operating point with
  the same 17.3 mA gives 866 mVppd;
- `vb` rose from 0.862 V (DC) to 0.874 V while data ran, and a tail's emitter from
  0.099 V to 0.108 V: 9 % more tail current, varying with the transition density;
- the tails that were off left their collector (the unused pair's emitter) floating at
  about vcc - 0.45 V: npn13G2v VCE 2.07 V at tt and 2.14 V at ff_cold (DC check),
  against the 2.2 V rating.

## Cause
At each crossover the pair's common-emitter node dips by about 100 mV. That dip reaches
the tail bases through the Cbc of the 352 tail devices that are on (about 1.1 pF in
all) and, through the transmission gates, the `vb` line. The line is driven by an emitter
follower, which sources current quickly but sinks it only through its pull-down, so
every transition pumps the line up a little: the tail current follows the data. A
tail that is off carries no current, so nothing holds its collector down.

## Fix
One tail per unit, always on, with its bases tied straight to `vb`, steered to the main
or the alternate pair by two sg13_hv_nmos switches (w 20 um) whose gates a per-unit
level shifter drives to vcc or vss. The switch runs as a cascode: the tail's collector
now moves by about 25 mV instead of 100 mV. A 1.35 pF MIM decouples `vb` inside the
cell. The unused pair's floating emitter is now the drain of an off hv switch.

Result, same bench at tt: `vb` within 5 mV while data runs; settled levels 871.6 to
874.1 mVppd over all bit classes with the FFE off (0.01 dB); tail VCE 0.93 to 0.97 V.
That design still left a tail after each edge at ff_cold: see driver-switch-triode-tail.md.
