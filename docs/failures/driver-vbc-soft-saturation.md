# ffe_driver: forward VBC of the switching pairs above 0.4 V at ss_cold (unmet)

## What was seen
benches/ffe_driver_tran.py, the largest forward base-collector voltage of an npn13G2
whose pair is switched on, over every run of the bench:

| corner | vbc_max_qon | swing_mvppd (FFE off) |
|---|---|---|
| tt | 0.438 V | 868 |
| ss_cold | 0.455 V | 903 |
| ff_cold | 0.420 V | 828 |

The architecture allows at most 0.4 V at ss_cold (soft saturation). This is not met.

## Cause
The conducting transistor's base sits at the L1 high, vcc, and its collector at the
output's low level, vcc - I (Rt || 50 ohm). Its forward VBC is therefore the
single-ended swing itself, plus a little overshoot at the edges: any near-end swing
above 800 mVppd puts it above 0.4 V. The tail current comes from the bias unit ratio and
does not follow the rppd sheet resistance, while the back-termination does (45.3 ohm
at ff_cold, 54.5 ohm at ss_cold, 50.0 ohm at tt). Meeting the specification's 800 mVppd
at ff_cold needs at least 16.9 mA; the same current gives about 0.44 V at ss_cold. With
16 mA (20 tail units per segment) ff_cold would fall to about 760 mVppd.

## Decision
The specification's swing row binds at every corner, so each segment carries 22 tail
units (1.085 mA, 17.36 mA in all) and the swing clears 800 mVppd at ff_cold by 28 mV.
The forward VBC stays unmet, 0.455 V at ss_cold, and is reported as such.
What was considered and not taken: shifting the tap inputs down by a follower stacks
three VBEs under 2.375 V and saturates the tails at ss_cold; there is no supply above
vcc for the terminations. The 10-90 % pad edges are 30.5 ps at ss_cold against 28.2 ps
at tt; the base-collector current itself was not measured.
