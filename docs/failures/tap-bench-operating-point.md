# tappath bench: operating point and a stopped transient

What was seen (benches/tappath.py at tt, KLU with pulse_blocks' start hint on the bias
lines, extracted ffe_driver and pad_esd, the rest schematic).

1. With qc_tx's lines (bias, clock tree, divider, retime_taps, three carve_mux4, driver,
   pads) written before the clock and data sources, the operating point failed in all
   three runs: dynamic and true gmin stepping and source stepping failed, then "Transient
   op failed, timestep too small ... trouble with xbias.xqr" after 10,604 iterations.
   The same elements with the sources first converged by dynamic gmin stepping in 1,181
   iterations. The first draft (its own copies of those lines, sources first) had
   converged in 1,341. Element order changes KLU's ordering and the path gmin stepping
   takes; it does not change the circuit.
2. With the data edges 100 ps after I at the sources, every run stopped at 1.0156 ns:
   "Timestep too small; time = 1.01562e-09, timestep = 5e-24: trouble with xbias.xqs".
   The data ramp ended on the Q clock's ramp end (both at 1.015625 ns); the data PWL
   wrote it to five digits (1.01562e-09), so ngspice held two breakpoints 0.5 fs apart.
   With the data moved 20 ps (a copy of the deck) the run went through.

Fix. The deck writes the sources before qc_tx's lines (a comment in deck() says why),
the data edges at T_DATA = 120 ps (20 ps off Q's edge; the streams then change 93 to
107 ps after I at the retiming pins, within the capture latches' 0 to 200 ps), and its
PWL times to 0.1 fs.

Attempts at a cheaper operating point (each an op alone, tt; the op is about a fifth of
the bench's iterations): itl1=300 and itl1=1000, 1,181 iterations (no change: the first
Newton step is singular and gmin stepping starts at once); rshunt=1e12, 1,184; no
.nodeset, 1,352; gminsteps=0, source stepping failed and the op with it.
