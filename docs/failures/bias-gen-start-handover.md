# bias_gen: the lines could not be brought within 2 % in 3 ns of the supplies' ramp

**Asked.** Every bias line within 2 % of its settled value (read at the end of a long run)
3 ns after the supplies' ramp, at the four corners, with no excursion out of that band
after it.

**Seen, bias_gen alone** (a scratch start-up bench under build/work: bias_gen_op's loads
with the new unit counts 484 / 390 / 494 on vb_clk / vb_dat / vb_drv as dummy tails with
fixed collectors, supplies ramped over 0.5 ns from 0 V, 5 ps step, 25 ns; 2 % settling of
vbm and the lines against their value at 25 ns): the cell as it was settles at 5.2 ns (tt)
and 7.4 ns (ss_cold). The lines charge at about 0.3 V/ns (the injector MIV's 2 to 2.5 mA into
about 11 pF: 1.35 pF of MIM per line, the driver's 1.35 pF and some 1,400 tail units at 6 to
8 fF each while they start), QS trips near 80 %, and the loop then slews iref (the
integrator node) with at most the reference's 50 uA into CC (338 fF): 2 to 3 ns more.

**Cause.** The hand-over from the start-up to the loop: at the trip, iref (on CC) must sit
one VBE of QF (at its steady current) above vbm. A stronger line injector brought the lines
up sooner but left iref behind (QF off, the lines sagging on R0 and the tails' base current
until iref caught up at 50 uA / CC), or, with the trip's delay, overshot (QR then sank more
than 50 uA, pulled iref down and the lines sagged after). The loop itself was slow (unity
gain at 88 to 154 MHz) because QF's output pole sits on the lines' capacitance.

**Attempts** (same bench; 2 % settling, tt / ss_cold, ns):

| change | result |
|---|---|
| CC 10 x 10 um behind a 3.3 kohm zero rppd, line MIMs 15 x 15 um, R0 halved (QF 0.73 mA) | AC (benches/bias_gen_ac.py, the new loads): 68 to 77 deg at 185 to 367 MHz, against 52 to 64 deg at 88 to 154 MHz: kept |
| + MIV 20 to 80 um, QS Nx 2 to 8 | 4.2 to 6.6: the lines 90 % at 2 ns, then a dip as iref lagged |
| a replica of iref's final level (QF and a 9-unit stack from vcc) held on iref until the trip | 9.1 / 9.9: the replica's current from vcc put it 1 to 2 % high, and the trip's inverter left the replica half on |
| lines charged by QF alone from a PMOS injector into iref (QF Nx 4, MPS 150 um) | 6.2 / 7.0; with a stronger injector 1.16 V overshoot |
| iref clamped by a diode stack below its final level | 4.7 to 8.3: the stack's resistance and its switch let iref run high |
| a diode QDI from iref to vbm (switched) while a PMOS injector charges iref, so that iref stays one VBE above vbm | 6.1 to 7.9 with a slow trip; with the trip's inverters sized and the clamp switch turned off with the injector: 3.97 / 4.71 (5.03 ss_hot, 3.45 ff_cold): kept |
| the trip made crisp (QS's emitter switch on the buffered signal), MIV's gate on the buffer | 4.2 to 5.4: MIV ran longer, the lines overshot by 3 to 4 % and dipped 9 % |

**In the lane** (benches/power_up.py, the lane deck, release at 8.268 ns): vb_clk, vb_dat,
vb_drv settle at 7.24 / 7.31 ns (tt), 9.1 / 9.5 ns (ss_hot), 7.1 / 7.5 ns (ss_cold), later than
in the bench: ffe_driver's vb port draws 2 to 4 mA from vb_drv from 1 ns to at least 4 ns
after the ramp's start (tt, the lane deck with a 0 V meter in the driver's vb, scratch), for
about 0.1 mA settled. QF then needs 15 to 25 uA of base current out of iref's 50 uA, QR gets
what is left, and all three lines (one vbm) stand about 10 % low until the driver's load ends,
then overshoot by 1.5 to 2 % as the loop unwinds (docs/failures/lane-driver-start-load.md).

With the mirror retuned afterwards (RB 52.5 kohm: the doubled bleed had left the mirror
-0.9 / -3.3 / -1.3 % at tt / ss_hot / ss_cold) the lane's lines settle at 7.69 to 7.75 ns (tt)
and 8.81 to 9.29 ns (ss_hot), carve_mux4's vblmain at 9.54 ns (ss_hot); at tt they leave the
band by up to 2.15 % once more after a release at 7.468 ns.

**Status.** Open: 3 ns not met. bias_gen alone settles in 3.5 to 5.0 ns; the lane's lines
follow the driver's start-up load. A beta helper shares the reference with its own base
current, so a load of mA moves the lines by tens of mV whatever the start-up does; either the
driver must not draw that current while its switch gates charge, or the lines' follower must
take its base current elsewhere (a MOS follower on the load, or a base-current compensation
into iref), not tried.
