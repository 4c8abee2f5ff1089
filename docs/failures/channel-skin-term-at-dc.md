# Channel: the skin term's sqrt(f) at DC, and a non-passive onset

**Seen.** With R = r_dc + r_skin (1 + j) sqrt(f / f_ref) down to DC, the vector fits of
the fitted export (`channel.build.vector_fit`) needed a pole far below their lowest
data point (10 kHz): the near block's fit put one at 1e-9 Hz carrying 0.3 of its DC
response (a state that never moves in a transient), and the far block's fit broke off
with an infinite condition number. A first cure, the skin term times
j f / (f_on + j f) with f_on = 1 MHz, gave the term a negative real part near f_on
(the product's phase reaches 135 degrees; -0.35 ohm/m at 785 kHz). With r_dc added R
stays positive, but the exact split of the line into blocks and T lines
(`channel.build.split_blocks`) uses the series impedance without r_dc: its square
roots fell on the wrong branch, and the split came out 0.037 off in S21 at 785 kHz.

**Cause.** sqrt(j f) has its branch point at f = 0, where no rational function follows
it; and multiplying a positive-real impedance by a high-pass does not keep it
positive-real.

**Fix.** The skin term is r_skin sqrt(2 / f_ref) (sqrt(f_on + j f) - sqrt(f_on)) with
f_on = 100 kHz (channel/params.py, skin_onset): positive real part at every
frequency, (1 + j) sqrt(f / f_ref) well above f_on less 1.8 ohm/m (under 1 % of R at
5 GHz), a small inductance below it. The fits need no pole below 100 kHz now (the
slowest is at 125 kHz); r_skin was tuned again to 126.85 ohm/m at 1 GHz for 14.0 dB.
