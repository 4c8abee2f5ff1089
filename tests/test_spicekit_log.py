"""Tests of benches/spicekit.py's reading of ngspice logs: which lines fail a run."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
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
