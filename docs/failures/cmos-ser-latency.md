# ser_32to8: latency from the 1.25 GHz clock to q too long and too spread

## What was seen
benches/ser_32to8_tran.py, delay from the 1.25 GHz clock's rising edge (CMOS, at the
divider input) to each q change; no bit errors in any run.
- First design (second rank clocked through two inverting cmos_ckbuf in series, six
  inverters; cmos_ser2's multiplexer clocked by ckb and ckp): 534-587 ps at ff_cold,
  732-807 ps at tt, 1034-1143 ps at ss_hot.
- With a two-stage true clock for the second rank and the multiplexer on ck: 385-454 ps
  at ff_cold, 523-621 ps at tt, 739-880 ps at ss_hot, 725-863 ps at ss_cold. Adding
  cml2cmos in front (then 103 ps at ff_cold, 304 ps at ss_cold) and cmos2cml behind
  (64 ps, 110 ps), the L1 data reached cml_ser2 between 0.55 ns (ff_cold) and 1.28 ns
  (ss_cold) after the CML clock's rising edge: a spread of 0.73 ns against an 800 ps bit,
  so no one capture edge of the 1.25 GHz CML clock suited every corner.

## Cause
Every stage of the CMOS path (cml2cmos, the divider, the second rank's clock buffer and
the multiplexer) scales with the corner by a factor of about two between ff_cold and
ss_hot (cml2cmos's self-biased first stage more, at ss_cold), so the whole latency
does; the longer the latency, the wider its spread.

## Fix
- cmos_ckbuf has a true output of two stages as well as the inverted one of three; the
  second rank uses the true output (six inverters down to two).
- cmos_ser2's multiplexer is clocked by ck and ckb, a stage earlier than the latches;
  its ckb inverter and output inverter are larger.
- cml2cmos's stages 1 and 2 are twice as wide, with 100 fF coupling capacitors
  (ss_cold 304 ps down to 234 ps).
Result (ser_32to8_tran --clock cml, plus cmos2cml's delay): the L1 data now reach
cml_ser2 510-561 ps (ff_cold) to 1035-1136 ps (ss_cold) after the CML clock's rising edge,
so a capture on the falling edge of the CML 1.25 GHz clock, 1.2 ns after the rising edge
that launched the data, holds at every corner run (64 ps of setup at ss_cold, 110 ps of
hold at ff_cold). A capture on a rising edge does not: at tt the data change within
about 60 ps of it.
