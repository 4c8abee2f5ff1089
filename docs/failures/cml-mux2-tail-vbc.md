# cml_mux2: the tail's forward VBC reached 0.46 V at ss_cold

**Seen.** cml_mux2 as first drawn (tail of 8 npn13G2v units on vb with 250 ohm of
emitter rppd), run as the selector of cml_ser2: forward VBC of the tail up to 0.46 V
at ss_cold at each select crossing, above the 0.4 V of docs/architecture.md.

**Cause.** The same stack as in cml_latch (docs/failures/cml-latch-tail-vbc.md): the
select pair's common emitter dips by about 0.13 V at each crossing of the L2 select,
under a tail base at VBE + 0.1 V.

**Fix.** The same local bias line as cml_latch: reference unit on vb, hv pmos mirror,
diode unit, tail Q7 npn13G2v Nx=8 El=1 on vbl without emitter resistor, 0.1 V lower
than vb. Measured in benches/cml_mux2_tran.py (selected by the real cml_div2, fed by
the real input latches of cml_ser2, into a retiming latch): see the cell's header.
