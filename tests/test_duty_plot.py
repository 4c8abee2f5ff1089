"""tools/duty_plot.py reads the duty loop's trace: known answer, order, garbled lines."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import duty_plot  # noqa: E402


def write(tmp_path, text):
    p = tmp_path / "trace.txt"
    p.write_text(text)
    return p


def test_known_trace(tmp_path):
    ns, ci, cq = duty_plot.read_trace(write(tmp_path, "1 32 32\n2 40 24\n3 36 28\n"))
    assert ns == [1, 2, 3]
    assert ci == [32, 40, 36]     # I and Q kept apart, in their columns
    assert cq == [32, 24, 28]


@pytest.mark.parametrize("text", [
    "1 32 32\n3 33 33\n",         # a decision missing
    "2 32 32\n1 33 33\n",         # out of order
    "1 32\n",                     # a column missing
    "1 32 x\n",                   # not a number
    "1 64 32\n",                  # beyond the 6-bit DAC
    "1 32 -1\n",
    "",                           # no decision
])
def test_bad_trace_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        duty_plot.read_trace(write(tmp_path, text))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(SystemExit):
        duty_plot.read_trace(tmp_path / "nothing.txt")


def test_plot_writes_png(tmp_path):
    d = tmp_path / "tt_45"
    d.mkdir()
    (d / "trace.txt").write_text("1 32 32\n2 33 31\n")
    out = tmp_path / "p.png"
    assert duty_plot.main(["--label", "a test", f"{d}=tt 45 %", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
