# ffe_driver: triode steering switches left a tail after every edge at ff_cold

## What was seen
Second design of cells/ffe_driver.sch (always-on tails steered by sg13_hv_nmos switches,
w 20 um, gates at vcc from a weak cross-coupled level shifter). benches/ffe_driver_tran.py
at ff_cold, FFE off: `deemph_min_db` 0.071 dB; the same deck with an ideal source on
`vb` (exploration) gave 0.14 dB, over the 0.1 dB allowed: every bit right after a change
carried about 1.6 % more current than a bit inside a run (839.4 against 826.1 mVppd),
and the excess decayed over about one UI. A wider switch made it worse (w 60 um:
0.30 dB), a narrower one better (w 10 um: 0.071 dB) at the cost of the tail's
headroom (VCE 0.42 V at ss_hot). Ideal capacitors on the gates brought 0.14 dB down to 0.06 dB.

## Cause
With its gate at vcc the switch cannot saturate: that would need its threshold to exceed
the pair's VBE. It works as a triode resistance of about 500 ohm between the pair's
emitter node and the tail's collector node, which carries about 200 fF (22 tail
collectors and the switch's source). The emitter node dips by about 130 mV at each
crossover; part of the dip reaches the tail's collector, and the charge that restores
it flows back through the pair during the next 100 ps as extra output current. The
gate, held only by the 0.3 um keeper of its level shifter, followed the dip through
its gate-drain capacitance and passed more of it on.

## Fix
The gate's high level is now `vgh` = vcc - 0.3 V, made by one bias unit (50 uA from
`vb`) through 6 kohm of rppd from vcc and decoupled by a 0.6 pF MIM, so the switch
runs saturated, as a cascode; the switches are 40 um wide to keep the tails' headroom;
each gate has a 150 fF MIM to vss. The same exploration deck (ideal `vb`, ff_cold) then
gave 0.035 dB.
Then benches/ffe_driver_tran.py with its bias stand-in: `deemph_min_db` 0.010 dB at tt,
-0.014 dB at ss_cold and 0.011 dB at ff_cold; the 10-90 % pad edges went from 30 to 28 ps
at tt.
