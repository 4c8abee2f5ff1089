# Clock and bias cells: a tail written as one npn13G2v of Nx above 8

**Seen.** The tails of cml_buf, clk_in and dcc_corr were written `Nx=1 El="1 m=N"`
(N = 10 to 30), which simulates N units but gives an LVS netlist of one device
(the symbol's LVS line writes `m=@Nx`). The obvious repair, one instance of `Nx=N`,
is outside the kit: the npn13G2V PCell takes Nx from 1 to 8 only, and the kit's
ngspice model gives each npn13G2v a substrate capacitance `Csub = 17 fF - 2 fF x Nx`,
which is negative above Nx = 8 (-23 fF at Nx = 20).

**Fix.** A tail of N units is drawn as parallel instances of Nx at most 8 on one
emitter node over the unit resistor with `m=N` (cml_buf: 16 = 8 + 8 and 15 = 8 + 7;
clk_in: 20 = 4 x 5 and 6; dcc_corr: 12 = 2 x 6, 20 = 4 x 5, 10 = 2 x 5, DAC cells
Nx = 1, 2, 4). Checked in ngspice on the unit bias (one Nx=1 El=1 unit over 2 kohm at
50 uA, corners tt, ss_hot, ss_cold, ff_cold; a DC operating-point deck run beside the
benches, not kept as a bench): an Nx=8
instance over 2 kohm / 8 carries 49.46 uA per unit at tt against 49.58 uA for 8
separate units or m=8 (VCE 0.5 V), 49.84 against 49.89 uA at VCE 1.5 V; Nx=5 and
Nx=7 lie between. The difference, at most 0.35 % at every corner, is the model's
emitter and thermal resistances, which scale as Nx^-0.88 rather than 1/Nx.
