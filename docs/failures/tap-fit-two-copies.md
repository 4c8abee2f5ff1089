# tappath bench: fitting two free copies per record mislabels a one-window fault

What was seen. The bench's first extraction fitted each isolated symbol's record at one
code (P / Q) as M p plus two copies of p at free delays (searched over +-2 UI, 1 ps),
calling the earlier copy pre and the later post. On a sound chain it read pre -1.01 to
-1.04 UI and post 0.93 to 0.97 UI at the four corners; with the pre carving
multiplexer's output pair swapped, or fed from main's copies in every window, or with
the pre and post inputs of the driver exchanged, it read those faults cleanly. With one
window's pre input taken from main's copy (xcpre's input 2 on mn2, a copy at tt) the
window-2 symbol's record holds three lobes and the window-3 symbol's only one: the fit
read pre1 at -2 UI with weight +1.51, pre2 at 0.97 UI with -1.94 and post0 at 1.72 UI
with 0.06. The fault was caught (pre_delay_ui 0.97, post 2.0), but by figures that name
the wrong paths; and with equal codes (1 / 1) pre and post exchanged cannot be seen.

Attempts.
1. Lobes at the five whole-UI offsets -2..2, each with a free skew of +-0.3 UI, the pre
   and post weights of each lobe from how it grows from 1 / 1 to 2 / 4: the null lobes
   took weight at their skew limits, and the per-unit weights spread to 0.70 .. 1.35
   over the corners (ss_cold pre2 0.70, ss_hot pre1 1.35).
2. The same, lobes added greedily (the best lobe at its best skew, while it weighs a
   quarter unit): the window-2 record of the one-window fault came out as lobes at -2,
   +1 and +2 with positive pre weights; the first copy had landed between two lobes.
3. All five lobes at their whole-UI offsets first, keeping those with a per-unit pre or
   post weight of at least 0.25, then their skews refined: at ss_hot lobes at +2 (at the
   skew limit, the record's end) and at 0 stayed and pulled post to 1.21.
4. The same with 0.5 (half a sound tap; at zero skew the corners' null lobes read at
   most 0.38 and the real ones at least 0.72): kept. In the bench's runs at the four
   corners (benches/tappath.py, Measured) the pre paths read -1.04 to -1.01 UI at 0.958
   to 1.012 per unit and the post paths 0.94 to 0.97 UI at 0.954 to 1.016; the
   one-window fault (a copy at tt) reads pre2 at 0.02 UI, -0.985 per unit, and the
   other paths sound.

A path at half weight may then read 0 (its lobe dropped) rather than 0.5; both are
under the bench's 0.75 (tests/test_tapmeas.py, test_a_halved_path_is_seen).
