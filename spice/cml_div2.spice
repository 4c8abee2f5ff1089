* cml_div2: HBT CML divide-by-two, 2.5 GHz I clock (L2 in) to 1.25 GHz (L2 out).
*
* Ports: ip in (L2, the I clock, 2.5 GHz), op on (L2, 1.25 GHz), vb (tail bias,
* vb_clk), vcc, vss.
*
* Two cml_latch in a loop and a cml_buf (cells/cml_latch.sch, cells/cml_buf.sch):
*   xm : master, transparent while ip > in; its data input is the slave's output
*        cross-wired (sn to dp, sp to dn), the inversion of the loop.
*   xs : slave, transparent while in > ip, data from the master.
*   xb : cml_buf on the master's output (L1 in), followers give L2 out and the
*        drive for four cml_ser2 (16 clock inputs) and cml2cmos.
* The master changes after each rising crossing of I, so op/on cross a fixed
* delay after every second rising edge of I: 41.8 to 42.0 ps at tt, 48.4 to 48.6 ps
* ss_cold, 33.1 to 33.3 ps ff_cold (benches/cml_div2_tran.py on the schematic
* netlists of cml_latch and cml_buf, load four cml_ser2, one latch clock pair for
* cml2cmos and 30 fF per side, tails on the bench's 50 uA bias stand-in; both start
* states; ss_hot not run). Which of the two edges is set by the
* start-up state and is not fixed (no reset): it moves the whole serialiser and
* its CMOS clocks by one I period together, a fixed latency.
* Output L2 (same runs): high 1.64 V tt, 1.48 V ss_cold, 1.75 V ff_cold, swing 303 /
* 327 / 276 mV, duty 50.0 %; 3.34 / 3.31 / 3.36 mA from vcc (two latches 1.0 mA with
* their bias branches, cml_buf 2.3 mA; the 4.9 mA quoted here before was the former
* 4.1 mA cml_buf: docs/failures/cml-ser2-div2-supply-figures.md).
* Rerun with the latches' tails on vb (no local bias branch: cells/cml_latch.sch;
* benches/cml_div2_tran.py, same bench), tt / ss_hot / ss_cold / ff_cold: 3.147 / 3.149
* / 3.125 / 3.154 mA from vcc (two latches 0.8 mA, cml_buf 2.3 mA: 0.19 to 0.21 mA less);
* output 40.2 / 53.3 / 46.4 / 31.8 ps after the rising input crossing (rise; fall within
* 0.4 ps); swing 299 / 332 / 332 / 279 mV; divided from the operating point and from the
* forced state at each; 163 / 174 / 141 / 155 CPU s. (ss_hot is run here for the first
* time.)
* Start-up: the four states of the two latches all lie on the divider's one cycle,
* so from any of them the loop divides from the first clock edge; the balanced state
* is metastable and each latch's regeneration leaves it. But which of two I edges the
* output follows is left to the power-up state, and it moves the word clock by 400 ps
* (docs/failures/startup-divider-phase.md): cml_div2r in spice/capture.spice is this
* divider with a reset on div_rst and the slave phase out, for qc_tx.
* cml_div2_tran runs from the operating point (which the simulator finds at the
* balanced state) and from both latches forced by .ic; it divided from both at
* tt, ss_cold and ff_cold, the corner where a divider would race.
* Wires: 5 fF estimated on the latch nets (plain capacitors).
.subckt cml_div2 ip in op on vb vcc vss
xm sn sp ip in mp mn vb vcc vss cml_latch
xs mp mn in ip sp sn vb vcc vss cml_latch
xb mp mn op on vb vcc vss cml_buf
cw1 mp vss 5f
cw2 mn vss 5f
cw3 sp vss 5f
cw4 sn vss 5f
.ends cml_div2
