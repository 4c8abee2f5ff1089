# Wire estimates as the kit's cparasitic were refused by the sign-off tool

Seen: the first whole `signoff run signoff/quadcarve.toml`. Every lane run stopped
before ngspice with "the schematic of bias_gen has no .subckt cparasitic, which
bias_gen uses": signoff's check of the leaf netlists knows the kit's devices (npn13G2,
rppd, cap_cmim, the MOS) but not cparasitic, the kit's wire-capacitance element (a
plain capacitor scaled by the capacitor corner, in capacitors_mod.lib). Adding that
library to [spice] include did not change the check.

Cause: the estimated wire loads of the schematics were drawn with the kit's cap_cpara
symbol (model cparasitic).

Fix: the estimated wire loads are plain capacitors (xschem's capa symbol, SPICE C
elements), the same kind of element that an extraction adds for wiring. The
difference is the corner scaling of cparasitic (1.0 at typical), which the wire
estimates do not need. Devices that are real capacitors (MIM decoupling,
compensation, pad metal) stay cap_cmim.
