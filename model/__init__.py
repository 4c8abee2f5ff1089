"""Quad-Carve statistical-eye model (NumPy).

Fed with per-tap, per-unit far-end pulse responses (from the block runs of
benches/pulse_blocks.py at one corner), it forms the equalised pulse response of
the 3-tap FFE for given codes, chooses the codes, and predicts the far-end eye:

  pulse.py    the tap responses and their checks (TapResponses)
  eye.py      the equalised pulse response, its cursors, the statistical eye
              (ISI distribution by convolution, Gaussian noise, random jitter by
              convolution in time) and the eye of a given bit sequence, as the lane's
              benches/lanemeas.measure_eye defines it
  codes.py    the choice of the FFE codes on the model
  jitter.py   the carve windows' deterministic timing error as dual-Dirac DJ
  partner.py  the far-end partner of the tap training: sign-sign LMS requests over
              the back-channel, each move checked on its own 1e-12 eye estimate of the
              far-end signal, against any transmitter with request() and codes()
              (benches/model.py runs it against the real logic in Icarus through
              benches/trainloop.py); not imported here: quadcarve_model.partner or
              model.partner

Every rate it gives is an estimate: it assumes the noise and jitter it is given
(by default 2 mV rms Gaussian noise and 1 ps rms Gaussian random jitter, and the
dual-Dirac deterministic jitter it is given, by default none) and nothing else.
"""
from .pulse import TapResponses, TAPS, UNITS, tap_units
from .eye import (effective_pulse, cursors, isi_pdf, statistical_eye, StatEye,
                       bits_waveform, bits_eye, jitter_kernel, Q_1E12)
from .jitter import window_dj
from .codes import choose_codes, candidates



def lane_model(header, netlist, run_dir, vdd, vcc):
    """The lane's entry point, benches/model.py's lane_model (block runs, codes,
    eye of given bits), reachable as model.lane_model whichever of the package and
    the bench the name `model` resolves to."""
    import importlib.util
    import sys
    from pathlib import Path
    name = "quadcarve_model_bench"
    mod = sys.modules.get(name)
    if mod is None:
        path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
        spec = importlib.util.spec_from_file_location(name, path)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return mod.lane_model(header, netlist, run_dir, vdd, vcc)


__all__ = ["lane_model", "TapResponses", "TAPS", "UNITS", "tap_units", "effective_pulse", "cursors",
           "isi_pdf", "statistical_eye", "StatEye", "bits_waveform", "bits_eye", "Q_1E12",
           "jitter_kernel", "window_dj", "choose_codes", "candidates"]
