# Near end: deemph_min at ss_hot out of its row after bias_gen's faster loop

**Asked.** deemph_min, the near end's isolated-bit level against the run level with the FFE
taps off, within -0.1 to +0.1 dB at every corner (signoff/quadcarve.limits.toml), as it was
met before (run H: -0.091 dB at ss_hot).

**Seen.** CI on the tree with bias_gen's faster loop and start-up (line MIMs CDC, CDT, CDV
from 30 x 30 to 15 x 15 um, CC 150 fF behind a 3.3 kohm zero resistor, QF at 0.73 mA): deemph_min
-0.1058 dB at ss_hot, the other corners -0.061 dB and above (`signoff sim
signoff/quadcarve.toml nearend --corner ss_hot`, the same -0.1058 dB by hand). The same deck
with the former bias_gen schematic and everything else as it is now: -0.0905 dB. So the
reduced driver extraction was not the cause; bias_gen was.

**Cause.** The driver's tail bases take a current from vb_drv that follows the data's
polarity: 67 to 74 uA through the high runs and 43 to 61 uA through the low runs, with spikes
to 110 to 128 uA at every edge (ss_hot, taps off, a copy of the near-end deck with a 0 V meter
between bias_gen and the driver's vb; scratch under /tmp, not kept). vb_drv moves with it:
3.25 mV peak to peak with the 0.34 pF line MIM against 2.16 mV with the former 1.35 pF, and
the tails' current with it (the tail unit's 0.1 V of emitter degeneration, about 2 % per
2.5 mV). The line's impedance from about 100 MHz to 1 GHz is what the loop leaves there, with
no MIM to hold it: the faster loop's zero resistor and smaller CC raised it. Why the base
current follows the polarity is the driver's own (the main pairs' level shift: the bench
stops before the driver settles, which the near-end bench is still to answer for).

**Attempts** (ss_hot, near-end deck by hand on the current cells, deemph_min in dB; the loop
from benches/bias_gen_ac.py, schematic, phase margin at tt / ff_cold):

| vb_drv decoupling | deemph_min | loop |
|---|---|---|
| 15 x 15 um MIM (0.34 pF), as it was | -0.1058 | 61.5 / 58.9 deg |
| 30 x 30 um (1.35 pF) | -0.0976 | 59.2 / 56.4 deg |
| 15 x 15 um plus 60 x 60 um behind 100 ohm rppd (damped) | -0.1052 | not run |
| 30 x 30 um plus 60 x 60 um behind 100 ohm rppd (damped) | -0.0973 | not run |
| 45 x 45 um (4.05 pF) | -0.0885 | 56.1 / 53.1 deg: kept |
| 60 x 60 um (7.2 pF) | -0.0805 | 52.9 / 49.6 deg |

A damped capacitor does not help: the line must be held above the 100 ohm's corner too.

**Fix.** CDV, vb_drv's MIM only, 45 x 45 um (4.05 pF); vb_clk and vb_dat keep 15 x 15 um.
Near end after it (`signoff sim signoff/quadcarve.toml nearend --corner
tt,ss_hot,ss_cold,ff_cold`, extracted driver and pads, bias_gen schematic): deemph_min
-0.0885 dB at ss_hot, the four corners from -0.0885 to -0.0328 dB; swing 856.4 to 939.6 mVppd;
deemph_max 17.79 to 17.97 dB. Loop: phase margin 56.1 / 65.2 / 60.6 / 53.1 deg (tt / ss_hot /
ss_cold / ff_cold), peaking at most 2.44 dB (ff_cold).
