# bias_gen: the bias lines took tens of ns to start from power-up

Seen: the lane bench (benches/lane.py, tt, transistors), which starts from a 0.5 ns
supply ramp. The clock path never toggled: vb_clk, vb_dat and vb_drv sat at 0.06 to
0.25 V and decayed over the 27 ns run. bias_gen alone from the same ramp (a
build/work bench with the lane's tail loads) still had its lines below 0.1 V at 20 ns.
Its DC operating point was right (0.865 V at tt), but its transient was not.

Cause: the first bias_gen regulated each line with a replica loop (PMOS mirror into a
replica tail, follower onto the line) compensated by 3 pF, with 1 pF on the reference
node and 4 pF on each line. From zero, the 50 uA reference charges 1 pF to 1.6 V in
about 35 ns, and the 200 uA mirror then charges the 3 pF loop nodes in another 25 ns. A
start-up kick on those nodes started it sooner but overshot the lines to 1.2 V, which
the followers cannot pull down (3 to 4 x the tail current for several ns).

Fix: a plain beta-helper mirror. The reference unit is diode-connected through an
emitter follower whose emitter feeds the three lines through 22 ohm each, decoupled by
1.35 pF per line; the reference node carries only its wire capacitance. The follower
sources mA into the lines, which settle within 3 to 4 ns at tt, ss_cold, ff_cold and
ss_hot, without overshoot. The mirror error (the follower's base current and the drop
of the isolation resistors) is under 5 %.
