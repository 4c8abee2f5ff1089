# Channel: a vector fit with one T line behind it cannot hold the trace's reflections

**Seen.** The first fitted export was one scikit-rf vector fit per line of the 2-port
with the delay tau taken out (S21, S12 times e^{j w tau}, S22 times e^{j 2 w tau}) and
one 50 ohm T line behind it. With the line's own characteristic impedance in the
model, the fit of S22 missed its data by 0.13 (12 complex poles) to 0.6 (40), while
S11 and S21 fitted within 4e-3 and 2e-4 (`channel.build.vector_fit` refused it: the
line's S-parameters were off by 0.15).

**Cause.** A lossy trace's impedance is not 50 ohm at low and middle frequencies
(R is comparable with omega L below a few hundred MHz): its step reflection rises to
0.10 over the 4 ns round trip, at both ends. At port 2 that reflection is immediate;
advanced by 2 tau it is anticausal, and no rational function fits it. An earlier fit
had looked easy only because the model had been built with `Z0=` on scikit-rf's
DefinedGammaZ0, a deprecated argument that has no effect, so every line was 50 ohm
(the call now passes `z0=`).

**Fix.** The T lines now sit between fitted blocks: a uniform piece of line without
its DC resistance is exactly X . T . X_rev, with X half the piece with its delay
taken out, followed by an ideal transformer of ratio sqrt(Zc / 50)
(`channel.build.split_blocks`). Both ends' reflections are in the blocks, and the
blocks fit within 2e-5. The DC resistance must be taken out because it makes Zc
infinite at DC; it is put back as lumps at the ends of four pieces, the only
approximation: against the model, S21 within 5e-4 and S11, S22 within 1.8e-2 (near
1 GHz, where the lumps' reflections add in phase), 13.98 dB at 5 GHz from ngspice's
AC against 14.00 dB.
