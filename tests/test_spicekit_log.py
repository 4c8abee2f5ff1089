"""Tests of benches/spicekit.py's reading of ngspice logs: which lines fail a run."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest  # noqa: E402
import spicekit  # noqa: E402


def test_a_singular_matrix_that_gmin_stepping_solves_is_no_failure():
    log = ("Reference value :  1e-05\nWarning: singular matrix:  check node n.x1.nr1#i1\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert spicekit.fatal_lines(log) == []


def test_a_singular_matrix_left_unsolved_fails():
    log = ("Warning: singular matrix:  check node n.x1.nr1#i1\n"
           "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\nWarning: source stepping failed\n")
    assert spicekit.fatal_lines(log) == ["Warning: singular matrix:  check node n.x1.nr1#i1"]


def test_errors_and_timestep_failures_stay_fatal_even_after_a_recovery():
    log = ("Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\n"
           "doAnalyses: TRAN:  Timestep too small; time = 4e-09\nError: measure x failed\n")
    assert spicekit.fatal_lines(log) == ["doAnalyses: TRAN:  Timestep too small; time = 4e-09",
                                         "Error: measure x failed"]


def test_osdi_and_no_error_lines_are_not_failures():
    log = "OSDI: loaded psp103.osdi (error codes none)\nno error\n"
    assert spicekit.fatal_lines(log) == []


def test_progress_lines_by_phase_and_step():
    import io
    out = io.StringIO()
    p = spicekit.Progress("lane", [(0.0, "power-up"), (3e-9, "held"), (5e-9, "running")],
                          every=2e-9, stream=out)
    for t in (0.1e-9, 0.5e-9, 1.9e-9, 2.1e-9, 3.2e-9, 3.3e-9, 6e-9):
        p(t, 10.0)
    lines = out.getvalue().splitlines()
    assert lines[0] == "lane: 0.1 ns simulated, power-up, 10 CPU s"
    assert lines[1].startswith("lane: 2.1 ns simulated, power-up")
    assert lines[2].startswith("lane: 3.2 ns simulated, held")
    assert lines[3].startswith("lane: 6.0 ns simulated, running")
    assert len(lines) == 4


def test_progress_refuses_phases_out_of_order():
    with pytest.raises(ValueError):
        spicekit.Progress("lane", [(3e-9, "b"), (1e-9, "a")])
    with pytest.raises(ValueError):
        spicekit.Progress("lane", [])


def test_reference_times_of_ngspice_output():
    chunk = b" Reference value :  3.01453e-08\r Reference value :  6.18843e-08\r"
    assert spicekit.reference_times(chunk) == pytest.approx([3.01453e-08, 6.18843e-08])
    assert spicekit.reference_times(b"no progress here") == []
