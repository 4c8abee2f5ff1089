# Channel: the vector fits spent 80 CPU s on OpenBLAS threads

**Seen.** `python3 -m channel.build --names ch14` took 23 s of wall time and 80 CPU s
(41 s and 110 CPU s while other runs loaded the machine) for ch14's three block fits.
With OPENBLAS_NUM_THREADS=1 the same fits take 1.4 CPU s.

**Cause.** scikit-rf's vector fit solves many small dense least-squares problems; with
one OpenBLAS thread per core they spend their time in thread start-up and contention on
shared cores.

**Fix.** channel/__init__.py sets OPENBLAS_NUM_THREADS, OMP_NUM_THREADS and
MKL_NUM_THREADS to 1 when numpy is not loaded yet (as with `python3 -m channel.build`)
and keeps a setting already in the environment; tests/test_channel.py sets them before
it loads numpy. `make channel` (both sets, plot, pulse check) now takes 16 CPU s and
29 s of wall time on the shared machine.
