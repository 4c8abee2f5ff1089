# carve_mux4: a bus instance of npn13G2v is missing from the LVS netlist

**Seen.** The reverted carve_mux4 with the local bias line wrote its 48-unit output
tail as one xschem bus instance QT[5:0] (npn13G2v Nx=8 El=1). The ngspice netlist
(`make netlists`) has the six instances XQT[5] .. XQT[0]; the LVS netlist of the same
schematic (xschem with `set lvs_netlist 1`, the kit's xschemrc) has none of them:
the output tail's collector node et is left with only its wire capacitor. The kit's
npn13G2 symbol, whose lvs_format is plain text, expands bus instances in both
netlists (ffe_driver's QMA[15:0]); npn13G2v's lvs_format is a `tcleval(...)` string
(it computes le from El), and its bus instances are dropped.

**Fix.** carve_mux4 writes its output tail as six separate instances QT0 .. QT5
(npn13G2v Nx=8 El=1): both netlists now have six devices, the LVS one as
`QQTk et vbl vss vss npn13G2v le=1e-06 we=120.0n m=8`. No other cell of cells/ has
an npn13G2v bus instance (grep of the schematics).
