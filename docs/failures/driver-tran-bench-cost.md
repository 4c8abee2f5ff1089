# ffe_driver_tran: the four runs on the extracted driver do not finish

**Seen.** `python3 benches/ffe_driver_tran.py --corner tt` (three carve_mux4 with the
60.5 ohm loads and two cml_buf driving the extracted ffe_driver, build/pex, and
pad_esd's extraction) stopped at spicekit's 3600 s limit before its four runs (ffe_off,
post6, pre2post4, post7, 2.85 ns each) were through: ngspice had used 57 CPU minutes on
the shared machine. The same deck with `.option klu` (as nearend.sp has) stopped at the
first time steps: time step too small at 0.13 ps in bias_gen's QS, after singular-matrix
warnings on mn0n (a data input of the main carve_mux4, 50 ohm from its PWL source).

**Cause.** The deck includes the extraction of the driver since the drawn blocks came
in; with its 2,900 coupling capacitors Sparse 1.3's factors fill in (docs/failures/
driver-layout-deemph-min-extracted.md saw the same in nearend.sp before it took KLU: 13
minutes for one run). The figures in cells/ffe_driver.sch's header from this bench were
made on the schematic driver, before it was drawn.

**Status.** Open. The ffe_off run alone (the deck of the command above cut after its
first run, `ngspice -b` with the bench's .spiceinit, run build/h1/fdt_off) took 25 CPU
minutes: taps off +0.079 dB, swing 897.7 mVppd, forward VBC at most 0.345 V. The other
three runs and the other corners were not rerun. What would close it: a deck that runs
under KLU (its operating point first, from a gentler start), or one run per ngspice
process, each within the limit.

Attempt (not kept): KLU with the start hint on the three bias lines that the model's
block runs take (`.nodeset v(vb_clk)=0.8 v(vb_dat)=0.8 v(vb_drv)=0.8`, docs/failures/
model-block-run-klu.md), `python3 benches/ffe_driver_tran.py --corner tt` on the
extracted driver: the operating point converged (vb_drv 0.866 V, after gmin stepping),
but the first run's transient stopped at 1.28 ps, "timestep too small" in bias_gen's
start-up sense device QS (parked in saturation at nA, docs/failures/
bias-startup-sense-vbc.md); 273 CPU s. The bench stays on Sparse 1.3, open as above.
