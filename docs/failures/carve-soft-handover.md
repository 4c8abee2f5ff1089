# carve_mux4: smaller windows and single-emitter steering softened the hand-over

**Seen.** benches/carve_mux4_tran.py at tt. With 300 mV windows (gate tails of 8 units
into 750 ohm) and npn13G2 Nx=2 steering transistors, the eye at the cell's output was
545 mV high and the clock-to-output delay spread over 2.7 ps. To cut the window gates'
current and the dip that each hand-over leaves on a steady output, the windows were
made smaller (about 230 mV, gate tails of 6 units into 667 ohm) and the steering
transistors npn13G2 Nx=1: the eye fell to 484 mV (490 mV with Nx=1 data pairs as well)
and the delay spread to 4.5 to 4.7 ps; the bundles of the eye widened, isolated bits no
longer reached the full level.

**Cause.** The whole tail moves from one data pair to the next only while the two
crossing windows differ by several VT plus the ohmic drop of the steering emitter at
2.5 mA. With 230 mV windows that difference builds up over most of a window edge,
so the current changes over a longer time than the output pole alone would take, and
more so in an Nx=1 steering transistor (twice the emitter and base resistance). The
hand-over's own timing then depends on the data, which shows as delay spread.

**Fix.** Windows of 300 mV (330 mV measured peak to peak) from 6-unit gate tails into
1 kohm, and npn13G2 Nx=2 steering transistors: 557 mV eye, delay spread 2.4 ps, at
4.98 mA, less than the first design. With only the steering made Nx=1 again the eye is
546 mV and the spread 3.8 ps, so the steering size matters on its own. The dip at a
hand-over (the tail node and the new pair's emitter node recharging, about 90 mV on
a steady output, at the bit boundary) is left: it falls between sampling instants.
