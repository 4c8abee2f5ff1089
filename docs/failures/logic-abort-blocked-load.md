# Duty codes could not be written while the macro was off

Seen: benches/logic.py, listed miss reg_dcc_accepted (DCC_Q stayed 32 after a write of
20, with no refusal flagged), after the duty loop got an abort input that stops it when
CTRL.EN is 0.

Cause: in qc_dcc_chan the abort branch came before the load branch of the same if-chain,
so with EN low (abort high) every code write was accepted by the register block and then
dropped by the loop.

Fix: the abort branch of qc_dcc_chan loads a written code too (rtl/qc_dcc_chan.sv). The
bench got two checks for it (tb/qc_logic_tb.sv): abort_stops_loop (EN off during a
calibration: the loop leaves at once, dcc_clk stays low for 100 cycles) and
abort_code_writable. `signoff sim signoff/quadcarve.toml logic` at commit fce2edd: 143
checks, 0 failures.
