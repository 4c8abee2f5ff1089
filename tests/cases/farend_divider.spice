* A test 'channel' for tests/test_farend.py: 50 ohm in series on each line, so that
* with the far end's 50 ohm to vterm the far end sits half way between pad and vterm.
.subckt chdiv inp inn outp outn
r1 inp outp 50
r2 inn outn 50
.ends chdiv
