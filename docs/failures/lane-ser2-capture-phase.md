# cml_ser2 caught the CMOS streams 50 ps before they changed

Seen: the lane bench at tt (benches/lane.py, transistors, probes of the inner nodes).
34 of 128 compared bits were wrong and the far-end eye was closed. The CMOS
serialiser's outputs (ser_32to8 q, and cmos2cml c) carried the right bits in the
right order; the first wrong stream was cml_ser2's output (6 of 40 bits wrong).

Cause: the CMOS streams change about 450 ps after a rising edge of the 1.25 GHz
divider output (through cml2cmos, the 625 MHz divider, the second serialiser rank and
cmos2cml), that is 50 ps after the next falling edge. cml_ser2's input latches close
on the rising edge of ckp - ckn, and qc_tx gave them the divider output as it is, so
they closed 50 ps after the data changed on one edge in two: a hold-time race.

Fix: qc_tx gives the four cml_ser2 the divider output inverted (ckp = dvn). They now
close 450 ps after a change and 350 ps before the next. The serialisers' outputs still
change at every divider edge, so the retiming latches see the same timing as before.
