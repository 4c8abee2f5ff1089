# Channel: the fitted export was not passive above 0.8 THz

**Seen.** The fitted SPICE export of the 14 dB channel (`python3 -m channel.build`,
channel/build.py, `spice_form = "fit"`) was checked for passivity only up to 400 GHz on
a linear grid (largest singular value of S 0.9987). On a log grid to 100 THz its largest
singular value was 1.23 at 794 GHz and 2,738 at 3.16 THz. scikit-rf's pole relocation
had put real poles far above the 40 GHz of data (ch14: 113, 252, 258 GHz and 1.7 THz in
the mid block, 119, 325 and 743 GHz in the far block), with S21 constants of 3.5 (mid)
and 2.8 (far) that those poles cancel in band. Above the band each block had a gain, and
the round trip from a capacitive far end back to the near block exceeded 1. Into 50 ohm
and 180 fF per side with fixed 0.05 ps trapezoidal steps (`channel.check.decay_deck`,
ngspice 45), the far end's high-frequency part (above a few hundred GHz) rose from 0.15
to 0.82 uV over two 0.7 ns windows before the first echo, a peak-to-peak of 0.8 mV from
4 to 5 ns became 2.4 mV from 5 to 6 ns: about threefold a ns.

**Tried.** Dropping every pole above 40 GHz (or 60 GHz) and refitting the residues: the
near block (connector and pad) then misses its data by 0.08 (2.5e-3 at 60 GHz), and the
line is not passive at 53 GHz (1.05). Relocating again from the poles kept, four times,
with the same clipping: no better (0.28 at 40 GHz). Fitting data up to 80 to 120 GHz
with the poles held to that band: the near block's connector ripple fits within 0.04 to
0.1 only, and the line is not passive (1.002 to 1.18).

**Fix.** The poles that scikit-rf's relocation leaves above fit_pole_f_max = 150 GHz
(channel/params.py) are dropped and each block's residues and constants refitted by
linear least squares on the same data (`channel.build.refit_residues`); ch14 keeps its
poles up to 119 GHz. Blocks within 1.6e-4 of their data (ch14), the line's S21 within
4.9e-4 and S11 within 1.8e-2 of the model up to 20 GHz. Passivity is now checked on DC,
a log grid from 1 kHz to 100 THz (400 points a decade) and a 5 MHz grid up to 400 GHz
(`channel.build.passivity_grid`); the build refuses a singular value above 1. Largest
singular value 0.9999981 (ch14, at DC; a series resistance alone has exactly 1 there)
and 0.9999971 (ch18). The same decay run now falls: 0.040 then 0.016 uV at the far end
for ch14 (tested in tests/test_channel.py), 0.050 then 0.021 uV for ch18 (`python3 -m
channel.check --name ch18 --decay`). The pulse through the export agrees with the FFT of
S21 within 0.022 % rms (0.019 % before), SDD21 at 5 GHz is 13.99 dB from ngspice's AC
(model 14.00 dB), ch18 18.00 dB.
