# Tap cursors: a [[goal]] cannot gate them

What was seen. The specification's limits file has no row for the FFE tap cursors of
the tappath bench (benches/tappath.py), and none may be added to it. signoff's project
[[goal]] entries bound "any figure of the run". Tried on this configuration
(signoff/quadcarve.toml, six goals on tappath.pre_delay_ui, post_delay_ui, pre_sign,
post_sign, pre_weight_ratio, post_weight_ratio):

- `signoff validate signoff/quadcarve.toml`: "The keys, types and limits are valid."
- `signoff run signoff/quadcarve.toml -j 2 --only goals`: ERROR goals, 0 of 6 items
  passed, each "this run measured no figure tappath.pre_delay_ui; it has none". A goal
  is judged on figures that the same run measured; no option runs one bench alone.
- A [[fault]] with `fails = "goals:tappath.pre_delay_ui"`, `signoff run ... -j 2 --only
  faults`: the faults check started a clean run `signoff run signoff/quadcarve.toml
  --only =spec --items=` (its run.log.cmd), every row of the specification, and began
  the lane at tt and ss_hot; it was stopped there (the lane is about 1,500 CPU s a run
  and nine runs a configuration). A goal fault thus costs a whole spec run on a clean
  copy and another on the faulted one.
- `--items` needs `--only` with one check, so spec and goals cannot be narrowed together.

Not established: whether a whole `signoff run` runs a bench that no row uses, and so
whether the goals would find their figures there, and whether a goal would be judged
at each corner or on one value; finding out needs a whole run.

Fix. No goals. The fault pre_carve_main_copies is a [[fault]] with `command` and
`says`: its own test runs `python3 benches/tappath.py --corner tt --check`, which prints
the figures and fails with "tap cursor off: ..." when a worst-of figure leaves the
bench's tolerances (CHECKS in benches/tappath.py).

`signoff run signoff/quadcarve.toml -j 2 --only faults` again began the clean run of
every row (`--only =spec --items=`, the lane at tt) for the three faults already there,
and was stopped. The command fault was run alone instead: a scratch copy of
signoff/quadcarve.toml without those three faults (build/work/tapfault.toml, not
kept), `signoff run build/work/tapfault.toml -j 2 --only faults`: "PASS faults 1 of 1
items passed, 388 s", the item "the command exited with 1 and printed 'tap cursor
off'"; the clean copy printed "tap cursors within their tolerances" (193.6 CPU s), the
faulted one "tap cursor off: pre_delay_ui = -0.01, outside -1.25 to -0.75" (182.2 CPU s).
