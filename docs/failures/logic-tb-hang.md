# The logic bench could hang when the word clock never ran

Seen: a trial mutation of rtl/qc_logic.sv (div_rst driven as rst_n instead of its
inverse) made tb/qc_logic_tb.sv wait for a wclk edge that never came while the
source clock kept the simulator busy; only the 600 s guard of benches/logic.py would
have ended it. An earlier version of the bench also never reset the design: rst_n
started at 0, so the asynchronous resets saw no falling edge and registers read x.

Fix: both benches count the source clock's half-periods and stop without their DONE
line past a bound (in qc_logic_tb 8,000,000 half-periods of its 1.25 GHz clock, of
which the whole bench needs about 1,230,000; in qc_reset_tb 100,000, of which it needs
about 200), which benches/logic.py reports as an error (exit 1)
in about 3 CPU seconds. rst_n starts unknown and falls at 5 ns (reset test) or in
the first do_reset (main bench), as at power-up.
