"""benches/ffe_driver_vbc.py: its device list, its deck's sources and its reading of the
deck's output. Synthetic netlists and logs with known answers; no simulator."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ffe_driver_vbc as B  # noqa: E402

PORTS = ("prep pren mainp mainn postp postn "
         + " ".join(f"ffe_pre{k}" for k in range(8)) + " "
         + " ".join(f"ffe_post{k}" for k in range(8)) + " txp txn vb vcc vdd vss")

NETLIST = f"""* driver
.subckt ffe_driver {PORTS}
XQMA_0_ txn_w_qm0 lmainp_w_b0 em0_w_qn vss npn13g2 nx=1
XQMB_0_ txp lmainn_w_b0 em0_w_qp vss npn13g2 nx=1
XQAA_0_ txp lprep_w_b0 ea0_w_qp vss
+ npn13g2 nx=1
XQAB_0_ txn lpren_w_b0 ea0_w_qn vss npn13g2 nx=1
X7 tc0_w_tail vb te0 vss npn13g2v nx=1 le=1e-06 m=22
XQLS0 sc_prep vb se_prep vss npn13g2v nx=4 le=1e-06
X9 vghc vb ghe vss npn13g2v nx=1 le=1e-06 m=10
X10 em0 gm0 tc0 vss sg13_hv_nmos w=5u l=0.45u
.ends ffe_driver
.subckt bias_gen iref en vb_clk vb_dat vb_drv vcc vss
XQ1 vcc iref vb_drv vss npn13g2 nx=1
.ends bias_gen
"""

GROUP_OF = {"xqma_0_": "main", "xqmb_0_": "main", "xqaa_0_": "alt", "xqab_0_": "alt",
            "x7": "tail", "xqls0": "sink", "x9": "vgh"}


def test_hbts_finds_the_driver_devices_only():
    devs = B.hbts(NETLIST)
    assert {d["name"]: d["group"] for d in devs} == GROUP_OF
    qaa = next(d for d in devs if d["name"] == "xqaa_0_")
    assert qaa["pins"] == ["txp", "lprep_w_b0", "ea0_w_qp", "vss"]      # continuation joined
    # a port maps to the bench's net, an inner node to its xdrv path
    assert B._node(qaa, 0) == "txp"
    assert B._node(qaa, 1) == "xdrv.lprep_w_b0"
    x7 = next(d for d in devs if d["name"] == "x7")
    assert B._node(x7, 1) == "vb_drv"


@pytest.mark.parametrize("text", [
    NETLIST.replace("XQLS0 sc_prep vb se_prep vss npn13g2v nx=4 le=1e-06\n", ""),   # no sink
    NETLIST.replace("XQMA_0_", "XQZZ_0_"),                 # an npn13g2 that is no pair
    NETLIST.replace("XQMB_0_ txp lmainn_w_b0 em0_w_qp vss", "XQMB_0_ txp lmainn_w_b0 em0_w_qp"),
    NETLIST.replace(".subckt ffe_driver", ".subckt other"),  # no driver
])
def test_hbts_bad_netlists_fail(text):
    with pytest.raises(B.BenchError):
        B.hbts(text)


def test_pwl_edges_at_the_bit_boundaries():
    w = B.pwl([1, 1, 0, 1], 0.0, -0.3)
    pts = w[4:-1].split()
    got = [(float(pts[i][:-1]) * 1e-12, float(pts[i + 1])) for i in range(0, len(pts), 2)]
    assert got[0] == (0.0, 0.0)                                   # starts high
    t2 = B.T0 + 2 * B.UI                                          # falls into bit 2
    assert got[1] == (pytest.approx(t2 - B.RAMP / 2), 0.0)
    assert got[2] == (pytest.approx(t2 + B.RAMP / 2), -0.3)
    t3 = B.T0 + 3 * B.UI                                          # rises into bit 3
    assert got[3][1] == -0.3 and got[4] == (pytest.approx(t3 + B.RAMP / 2), 0.0)
    assert len(got) == 5


def test_deck_taps_codes_and_probes():
    devs = B.hbts(NETLIST)
    d = B.deck("* header", NETLIST, devs, 1.2)
    src = {ln.split()[0]: ln for ln in d.splitlines() if ln.startswith("v")}
    # pre carries the bit after main's (its edges come one UI earlier), post the bit
    # before (one UI later)
    def edges(ln):
        pts = ln.split("pwl(")[1].rstrip(")").split()
        ts = [float(pts[i][:-1]) for i in range(2, len(pts), 2)]
        return [round((a + b) / 2, 2) for a, b in zip(ts[0::2], ts[1::2])]
    main, pre, post = edges(src["vmainp"]), edges(src["vprep"]), edges(src["vpostp"])
    assert len(main) > 3
    # the deck prints its times to 0.01 ps
    assert [t - 100.0 for t in main[1:]] == pytest.approx(pre[len(pre) - len(main) + 1:], abs=0.02)
    assert [t + 100.0 for t in main[:len(post)]] == pytest.approx(post, abs=0.02)
    assert len(post) >= len(main) - 1
    # the complement starts low where the true side starts high
    assert "pwl(0.00p 0 " in src["vmainp"] and "pwl(0.00p -0.3 " in src["vmainn"]
    for dev in devs:
        assert f"@q.xdrv.{dev['name']}.q{dev['model']}[vbc]" in d
    # pre1: ffe_pre0 alone high in the second run; post7: ffe_post0..6
    runs = d.split("tran 0.5p")
    assert "alter @vkpre0[dc] = 1.2" in runs[1] and "alter @vkpre1[dc] = 0" in runs[1]
    post7 = runs[3]
    assert "alter @vkpost6[dc] = 1.2" in post7 and "alter @vkpost7[dc] = 0" in post7


def log_lines(values, runs=B.RUNS):
    """Deck output: values[(run, device, kind)] -> number; every run's vcc current."""
    out = [f"dev {r} {n} {GROUP_OF[n]} {k} {v}" for (r, n, k), v in values.items()]
    out += [f"run {r[0]} icc 0.0187" for r in runs]
    return "\n".join(out)


def full(base=0.1):
    vals = {}
    for r, *_ in B.RUNS:
        for n, g in GROUP_OF.items():
            vals[(r, n, "inner")] = base
            vals[(r, n, "vcemax")] = 1.0
            if g in B.TERMINAL_VBC:
                vals[(r, n, "terminal")] = base - 0.1
            if g in B.VCE_MIN:
                vals[(r, n, "vcemin")] = 0.8
    return vals


@pytest.mark.parametrize("order", [("xqma_0_", "xqmb_0_"), ("xqmb_0_", "xqma_0_")])
def test_summarise_picks_the_largest_inner_vbc(order):
    vals = full()
    lo, hi = order
    vals[("post7", lo, "inner")] = 0.31
    vals[("post7", hi, "inner")] = 0.52
    figs, who = B.summarise(log_lines(vals), B.hbts(NETLIST))
    assert figs["vbci_main_v_post7"] == pytest.approx(0.52)
    assert who["vbci_main_v_post7"] == hi
    assert figs["vbci_max_v"] == pytest.approx(0.52)
    assert who["vbci_max_v"] == f"{hi} in post7"
    assert figs["icc_ma_off"] == pytest.approx(18.7)


@pytest.mark.parametrize("order", [(0.61, 0.93), (0.93, 0.61)])
def test_summarise_smallest_vce_and_largest_vce(order):
    vals = full()
    a, b = order
    vals[("off", "x7", "vcemin")] = a
    vals[("off", "xqls0", "vcemin")] = b
    vals[("off", "x7", "vcemax")] = 2.1
    figs, _ = B.summarise(log_lines(vals), B.hbts(NETLIST))
    assert figs["vcemin_tail_v_off"] == pytest.approx(a)
    assert figs["vcemin_sink_v_off"] == pytest.approx(b)
    assert figs["vcemax_tail_v_off"] == pytest.approx(2.1)


def test_summarise_missing_or_garbled_fails():
    vals = full()
    del vals[("pre1", "xqab_0_", "inner")]
    with pytest.raises(B.BenchError):
        B.summarise(log_lines(vals), B.hbts(NETLIST))
    text = log_lines(full()).replace("dev off xqmb_0_ main inner 0.1", "dev off xqmb_0_ main inner $&qi0_1")
    with pytest.raises(B.BenchError):
        B.summarise(text, B.hbts(NETLIST))
    text = "\n".join(ln for ln in log_lines(full()).splitlines() if not ln.startswith("run post1"))
    with pytest.raises(B.BenchError):
        B.summarise(text, B.hbts(NETLIST))
