# tappath bench: the quiet level at ss_hot

What was seen (benches/tappath.py, signoff sim at ss_hot, extracted driver and pads).
While every tap sends 0 the pads' differential level is not still: each carve window
handover kicks it by about 70 mV peak-to-peak (-458 to -386 mV at codes 0 / 0; 9 mV at
tt, 15 mV at ss_cold, 6 mV at ff_cold), and it settles slowly from the operating point
once the clocks run: -411 mV in the first period, -444 mV after 1 ns, -452 mV 2 ns later
(codes 0 / 0; about 2 % of the level over the run, at each code). The kicks scale with
the units on main less those on pre and post (19 mV at 2 / 4, where 4 units are left),
so they are carried by the three carve outputs like data. Their cause in the carving
multiplexers was not traced here; the driver's level shift (RD with CC, about 3 ns for
main) and the HBTs' self-heating are candidates, not tested.

With one quiet period before the first symbol as the baseline and a per-record fit of
two free copies of p (the bench's first extraction, docs/failures/tap-fit-two-copies.md),
ss_hot read per-unit weights down to 0.88 (pre, codes 1 / 1) and a fit residual of
3.0 %; the records' ends sat 1 to 4 mV off at 1 / 1 (a 1-unit lobe is 29 mV).

Fix (measurement only). The periodic kicks are taken out with the quiet period; the
drift by an offset and a slope fitted per run with the lobes, and the codes-0 template
has the straight line through its quiet part (outside -1.2 .. 1.8 UI) taken out
(tapmeas.detrend). With both and the two-copy fit, the same ss_hot waveforms read pre
1.00 to 1.06 and post 1.06 to 1.18 per unit, residual 2.4 %; with both and the present
lobe fit (the bench's ss_hot run, build/sim/tappath_ss_hot), pre 0.958 to 1.012 and post
0.985 to 1.016, residual 2.40 %. The bench prints ripple_mv and drift_mv so that the
kicks and the drift stay in view.
