"""Quad-Carve channel: parameter sets (params), scikit-rf model and SPICE export (build), check."""
import os as _os
import sys as _sys

# The vector fits are small dense problems: with OpenBLAS on every core they took
# 80 CPU s (23 s of wall time) for ch14 here instead of 1.4 CPU s on one thread, and
# the cores are shared. This takes effect only when numpy is not loaded yet (as with
# `python3 -m channel.build`); a setting already in the environment is kept.
if "numpy" not in _sys.modules:
    for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        _os.environ.setdefault(_name, "1")
