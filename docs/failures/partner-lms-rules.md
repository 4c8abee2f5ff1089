# partner: sign-sign LMS alone trained the taps 14 % below the full search at tt

Figures: train() (model/partner.py) against the protocol's reference in
tests/test_partner.py on far-end responses of benches/pulse_blocks.run (called from a
scratch script, not committed)
(build/cells schematics, ffe_driver and pad_esd extracted; ngspice 45 to 50 CPU s a
corner), 14 dB channel unless said; loss = the model's eye at 1e-12 with the trained
codes below the full search's best (model.codes).

**Seen, 1: the error's sign.** With an error slicer's sgn(e_n) in the correlations,
post stopped at 5 units on a synthetic channel with only a post-cursor of 0.6 of the
main one, where 6 units zero it. The larger second cursor (-post x 0.6) set the sign
of every e_n, and the correlation with d_(n-1) vanished. Fix: the correlations take
e_n itself (G_post = N c_1 but for a 1/127 bias).

**Seen, 2: zero-forcing is not the best eye.** LMS with a stop after three reversals
of each tap, tt, seed 1: 0/4, 0/5, 1/5, 1/4, 1/5, 1/4, done after 7 requests on 1/4,
129.6 mV against 0/5's 150.5 mV (loss 13.9 %). The correlations zero c_(-1) and c_1
but do not weigh the main unit each pre or post unit takes away, nor the cursors a
tap adds further out.

**Attempts at a check of each move** (a move lowering the partner's figure F is
undone; seeds 1 to 20, the kept rule 1 to 60):
* F = A - 7.03 e_rms, one period a decision: tt and ss_hot 20 / 20 on the best,
  ss_cold 13 / 20 (7 on 1/5, loss 9.2 %): 0/5 and 1/5 lie 0.8 mV apart in F, under
  its 1.2 mV rms of noise a block. Over 18 dB it ranks 1/5 or 2/5 above 0/6 at every
  corner: a Gaussian tail on the rms overweights bounded ISI.
* The model's 1e-12 eye of the true cursors at the partner's fixed phase picks the
  best codes at all four corners over both channels, 1.4 to 19 mV clear. Estimated
  from the samples (r_m = sum y_n d_(n-m) with PRBS7's -1 correction) over 4
  periods, F scattered 3.5 to 6 mV rms: 2 / 20 wrong at tt and at ss_cold.
* The same over 16 periods a decision (2,032 bits), cursors within 3 times their
  noise set to zero, the periods' spread added as Gaussian noise: tt, ss_hot, ss_cold
  and ff_cold 60 / 60 on the best (loss 0 %, 5 to 8 requests). Kept.

**Open.** Over 18 dB (no training row) 15 to 18 of 20 seeds reach the best (one more
at ss_hot 0.7 % below); the others stop on 1/5 or 2/5, 9 to 12 % below: the best,
0/6, is a diagonal step away and single steps lower the eye. Tried: after the stop,
trial swaps keeping main's units (pre -1 then post +1, checked after both): tt
17 / 20 over 18 dB, 5 more requests at 14 dB; not kept.
