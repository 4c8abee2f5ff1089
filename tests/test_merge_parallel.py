"""layout/merge_parallel.py: identical parallel units written once with m, everything
else as it was, the drawn wires' resistors (layout/wire_resistance.py's lines, with the
kit's parasitic-wire model at the corner: tc1 and scale) among it. Hand-written netlists
with known answers; no simulator, no kit."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel as M  # noqa: E402

NETLIST = """* cell with wires
.subckt cell t out vb vss
X1 t_w_u vb te vss npn13g2v nx=1 le=1e-06
X2 t_w_u vb te vss npn13g2v nx=1 le=1e-06
X3 t vb te vss npn13g2v nx=1 le=1e-06 m=2
X4 te vss vss rppd l=3.62u w=0.5u b=0
X5 te vss vss rppd l=3.62u w=0.5u b=0
X6 out t vss npn13g2 nx=1
Rw_t_0 t t_w_u 1.25 tc1=0.00353 scale={res_rpara}
Rw_t_1 t t_w_u 1.25 tc1=0.00353 scale={res_rpara}
Rw_out_0 out out_w_a 0.5 tc1=0.00353 scale={res_rpara}
Cw0 t vss 1e-15
Rfloat0 n1 0 1e15
.ends cell
"""


def test_units_merged_wires_kept():
    body, n_in, n_out = M.merge(NETLIST)
    lines = body.splitlines()
    assert (n_in, n_out) == (6, 4)
    calls = [ln for ln in lines if ln.startswith("X")]
    assert "X1 t_w_u vb te vss npn13g2v le=1e-06 nx=1 m=2" in calls
    # a unit on another node (t, not t_w_u) stays apart, its own m kept
    assert "X3 t vb te vss npn13g2v le=1e-06 nx=1 m=2" in calls
    assert "X4 te vss vss rppd b=0 l=3.62u w=0.5u m=2" in calls
    # every resistor line verbatim, none merged into m (two equal wires between the same
    # nodes stay two lines), none lost; capacitors and holders as they were
    for ln in NETLIST.splitlines():
        if ln[:1] in "RC":
            assert ln in lines, ln
    assert sum(ln.startswith("Rw_") for ln in lines) == 3
    assert not any("Rw_" in ln and "m=" in ln for ln in lines)


def test_main_first_line(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST)
    assert M.main([str(src), str(dst)]) == 0
    first = dst.read_text().splitlines()[0]
    assert first.startswith("* Written by layout/merge_parallel.py from in.spice")
    with pytest.raises(SystemExit):
        M.main([str(tmp_path / "none.spice"), str(dst)])
