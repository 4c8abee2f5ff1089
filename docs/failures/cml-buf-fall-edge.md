# cml_buf: falling edge too slow with 0.5 mA followers

What was seen: with the first sizing (pair 1 mA with 300 ohm loads, followers at
0.5 mA each), `benches/cml_buf_tran.py --corner tt` printed `rise_20_80_ps = 21.91`
but `fall_80_20_ps = 47.9`; the target is about 20 to 25 ps (20-80 %) into ten
cml_latch clock inputs and 30 fF per side at 2.5 GHz. With 1 mA followers the
fall was still `fall_80_20_ps = 30.22`.

Cause: on a falling edge the follower turns off and only its tail current
discharges the load. The fall slope at 0.5 mA, about 6 V/ns, puts the load near
170 fF: 30 fF of wire, the buffer's own 3 fF and about 13 fF per latch clock
input (the base of a clock pair that carries 0.4 mA: junction and diffusion
capacitance, and its collector node moving the other way). The rising edge is
driven by the follower itself and was fast.

Fix: the followers carry 1.5 mA each (30 tail units of 50 uA, npn13G2 Nx=1
followers, 3 mA rating). The same bench then printed `rise_20_80_ps = 24.24` and
`fall_80_20_ps = 23.48` at tt; 26.7 / 28.9 ps at ss_cold and 22.0 / 18.7 ps at
ff_cold. Cost: the buffer draws 4.06 mA instead of 2.03 mA.
