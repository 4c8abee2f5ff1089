# capture: the clock switch's enables came too late at ss_hot

**Seen.** The first version of ckswitch (spice/capture.spice) used cmos_div2's
flip-flop for its enable flops (cells/cmos_dffnr.sch): a local clock buffer of two
inverters, the master-slave pair with the clock phases swapped, and two output
inverters behind the slave. In a design deck of the switch alone (not kept: two
complementary 1.25 GHz clocks from pulse sources through two kit-MOS inverters each,
ck1g loaded by a cmos_div2 and 13 fF, ss_hot, vdd 1.14 V), each enable rose 335 ps and
fell 375 ps after the falling vdd/2 crossing of its own clock. The low phase is 400 ps:
at the flip 0 -> 1, ena fell 19 ps before a rose again (a few ps more and y would have
begun a high phase late: a runt), and db, which rises once ena has fallen, missed the
next falling edge of b, so b's chain started a period late and ck1g stayed low 2.5
periods instead of 2.

**Cause.** Five to six gates from the clock pin to q (clock buffer, transmission gate,
the slave's NOR, two inverters) at 60 to 70 ps a gate at ss_hot; the switch's own gates
(the clock to ck1g through two NANDs) took 135 to 141 ps there.

**Fix.** The flop takes both phases of its clock from the switch's inputs (they are the
two cml2cmos outputs of one CML pair: each flop gets its own input as ck and the other
as ckn), so it has no clock buffer, and its q is the slave's NOR itself. In the same
design deck: 122 ps rising, 160 ps falling. In the capture level (benches/capsel_flip.py,
schematic netlists, the real cml_div2r and cml2cmos): 120 to 157 ps at ss_hot and 70 to
85 ps at ff_cold, settled 244 ps (ss_hot) and 308 ps (ff_cold) before the clock rises
again; ck1g's long low across a flip is two periods (1.599 ns at ss_hot).
