# strongarm: the swap level shifter did not switch

What was seen: the input swap did nothing. In the prototype deck (tt, swap toggling
every decision at 1 GHz) the transmission-gate drives ls and lsb stayed at -0.07 V and
1.39 V with swap high: the inputs were never exchanged. With the pull-downs widened
to 3 um and the pull-ups made 0.3 / 1.5 um, both ls and lsb sat near 0 V.

Cause: the hv NMOS pull-downs see only vdd (1.2 V) on their gates; at 1 um they lost
to hv PMOS pull-ups with 2.5 V of gate drive. The long 0.3 / 1.5 um pull-ups then
charged the four transmission gates' gates (about 20 fF per line) in about 5 ns, more
than the 1 ns between swaps of that deck.

Fix: pull-downs ML1 ML2 4 / 0.45 um, pull-ups ML3 ML4 0.6 / 0.45 um. ls and lsb then
reach 2.44 V and 0.003 V within 1 ns of a swap edge at tt, and the two swap states
give mirrored thresholds. In the logic's timing a swap settles a whole wclk cycle
(6.4 ns) before dcc_clk rises.
