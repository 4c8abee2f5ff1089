# strongarm: a NAND SR latch on the comparator's outputs made a 10 mV apparent offset

What was seen: the first StrongARM drove a NAND SR latch straight from its output
nodes o1 and o2. On a slow differential ramp from -10 to +10 mV at tt (a prototype
deck of the cell alone, ideal input sources, clk at 500 MHz), every decision went
the same way: o2 fell at +10 mV as at -10 mV.

Cause: the SR latch loads o1 and o2 unequally, and the inequality follows its state.
With dec = 0 one NAND is an inverter of its input, so that input carries the Miller
capacitance of a switching gate while the other input's gate output is held: the
heavier output node falls later, and the held state wins again. The latch nodes
carry 1 to 2 fF, so a fraction of a femtofarad of difference outweighs the input
pair's signal.

Fix: o1 and o2 each drive one equal inverter (MB1, MB2), and a NOR SR latch behind
them holds dec. The same ramp then turned between -0.1 and +0.3 mV (tt, no mismatch).
A state-dependent load is still the first suspect for the decision memory in
docs/failures/dcc-strongarm-input-headroom.md.
