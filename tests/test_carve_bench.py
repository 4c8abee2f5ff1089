"""Tests of the carve bench (benches/carve.py): its deck's text (the main tap's strap,
the driver and pad loads, the source impedances of clocks and data, the retiming
phases, the start), its refusal of bad input, and its measurement on synthetic
waveforms with known answers. No ngspice runs.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import carve  # noqa: E402
import lanemeas  # noqa: E402

HEADER = "* corner header stand-in\n.param vdd=1.2\n.param vcc=2.5\n"

DRIVER_PORTS = (carve.DRIVER_PORTS_HEAD + [f"ffe_pre{i}" for i in range(8)]
                + [f"ffe_post{i}" for i in range(8)] + "txp txn vb vcc vdd vss".split())
PORTS = {
    "carve_mux4": list(carve.CARVE_PORTS),
    "cml_buf": "ip in op on vb vcc vss".split(),
    "cml_latch": "dp dn ckp ckn qp qn vb vcc vss".split(),
    "bias_gen": "iref en vb_clk vb_dat vb_drv vcc vss".split(),
    "ffe_driver": DRIVER_PORTS,
    "pad_esd": "pad vcc vss".split(),
}


# carve_mux4's HBTs that the bench reads the inner VBC of, as the extraction with the
# drawn wires' resistance names them: the data pairs and steering transistors by name,
# the twelve tail units renamed, their collectors on et's nodes
CARVE_HBTS = ([f"XQD{k}{s} {'on' if s == 'P' else 'op'} db{k}{s.lower()} e{k} vss npn13g2 nx=3"
               for k in range(4) for s in "PN"]
              + [f"XQS{k} e{k}_w_qs w{k} et_w_s{k} vss npn13g2 nx=4" for k in range(4)]
              + [f"X{98 + i} et_w_t{i % 4} vbl vss vss npn13g2v nx=8 le=1e-06" for i in range(12)])


def netlist(ports=None, leave_out=(), carve_body=None):
    ports = dict(PORTS if ports is None else ports)
    out = []
    for cell, p in ports.items():
        if cell in leave_out:
            continue
        # the driver's port list runs over continuation lines, as xschem writes it
        out += [f".subckt {cell} " + " ".join(p[:14])]
        if len(p) > 14:
            out.append("+ " + " ".join(p[14:]))
        if cell == "carve_mux4":
            out += CARVE_HBTS if carve_body is None else carve_body
        out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


@pytest.fixture(autouse=True)
def kit(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def deck(corner="tt"):
    return carve.deck(HEADER, netlist(), corner)


def line(text, name):
    found = [l for l in text.splitlines() if l.split()[:1] == [name]]
    assert len(found) == 1, f"{name}: {found}"
    return found[0]


def continued(text, name):
    """An instance line with its continuation lines, as one token list."""
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.split()[:1] == [name])
    toks = lines[k].split()
    while k + 1 < len(lines) and lines[k + 1].startswith("+"):
        k += 1
        toks += lines[k][1:].split()
    return toks


# ---------------------------------------------------------------- the deck

def test_dut_is_strapped_as_the_main_tap():
    text = deck()
    assert line(text, "x1") == ("x1 d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn "
                                "op on op on vb vbl1 vbl1 vcc 0 carve_mux4")
    # the pre and post copies on the same clock pins, opb onb on vcc, vbh on vss
    for x in ("x2", "x3"):
        toks = line(text, x).split()
        assert toks[9:13] == ["cip", "cin", "cqp", "cqn"]
        assert toks[15:21] == ["vcc", "vcc", "vb", f"vbl{x[1]}", "0", "vcc"]


def test_the_real_driver_loads_op_on_with_codes_0_and_pads_and_far_end():
    text = deck()
    drv = continued(text, "xdrv")
    assert drv[-1] == "ffe_driver"
    nets = dict(zip(DRIVER_PORTS, drv[1:-1]))
    assert len(drv) - 2 == len(DRIVER_PORTS)
    assert nets["mainp"] == "op" and nets["mainn"] == "on"
    assert nets["vb"] == "vb" and nets["vcc"] == "vcc" and nets["vdd"] == "vdd"
    for i in range(8):   # every code pin through 1 kohm to vss: codes 0 / 0
        assert line(text, f"rkpre{i}") == f"rkpre{i} {nets[f'ffe_pre{i}']} 0 1k"
        assert line(text, f"rkpost{i}") == f"rkpost{i} {nets[f'ffe_post{i}']} 0 1k"
    # pre and post held through 60 ohm, p at vcc, n 0.15 V below
    assert line(text, "rhprep").split()[1:] == ["vcc", nets["prep"], "60"]
    assert line(text, "rhpostp").split()[1:] == ["vcc", nets["postp"], "60"]
    assert line(text, "rhpren").split()[1:] == ["hold", nets["pren"], "60"]
    assert line(text, "rhpostn").split()[1:] == ["hold", nets["postn"], "60"]
    assert line(text, "vhold") == "vhold vcc hold 0.15"
    assert line(text, "xpadp") == f"xpadp {nets['txp']} vcc 0 pad_esd"
    assert line(text, "xpadn") == f"xpadn {nets['txn']} vcc 0 pad_esd"
    assert line(text, "rfp") == "rfp txp vcc 50" and line(text, "rfn") == "rfn txn vcc 50"
    assert line(text, "cfp") == "cfp txp 0 180f" and line(text, "cfn") == "cfn txn 0 180f"
    # the route to the driver, 20 fF per side
    assert line(text, "cwop") == "cwop op 0 20f" and line(text, "cwon") == "cwon on 0 20f"
    # bias_gen's driver line biases the carve cells and the driver
    assert line(text, "xbias") == "xbias iref en vbc vbd vb vcc 0 bias_gen"


def test_clocks_come_through_50_ohm_at_the_corners_l2_level():
    for corner, vbe in (("tt", 0.891), ("ss_cold", 0.930)):
        text = deck(corner)
        for pin, emf in zip(carve.TREE_IN, carve.EMF_NODES):
            r = [l for l in text.splitlines() if l.split()[1:3] == [emf, pin]]
            assert len(r) == 1 and r[0].split()[0].startswith("r") and r[0].split()[3] == "50"
        # the EMF's mid level: vcc less the follower's VBE less 0.15 V (L2 high - 150 mV),
        # each chain ending on vcc so that it follows the supply's ramp
        dc = re.findall(r"^vck\w+ \S+ vcc sin\(\{-([0-9.]+)([+-][0-9.]+)\}", text, re.M)
        assert len(dc) == 4 and all(abs(float(a) - (vbe + 0.15)) < 1e-6 for a, _ in dc)
        chains = [l.split() for l in text.splitlines() if l.startswith("vck")]
        assert len(chains) == 20 and not [c for c in chains if "0" in c[1:3]]
        assert line(text, "xtree").split()[1:5] == list(carve.TREE_IN)


def test_data_come_through_50_ohm_into_latches_on_the_retiming_phases():
    text = deck()
    # main_k is the latch on phi(k+2): phi0 = rip/rin, phi1 = rqp/rqn, phi2 = rin/rip,
    # phi3 = rqn/rqp (spice/retime_taps.spice)
    clocks = {0: ("rin", "rip"), 1: ("rqn", "rqp"), 2: ("rip", "rin"), 3: ("rqp", "rqn")}
    for k in range(4):
        assert line(text, f"rs{k}p") == f"rs{k}p s{k}pe s{k}p 50"
        assert line(text, f"rs{k}n") == f"rs{k}n s{k}ne s{k}n 50"
        assert line(text, f"vs{k}p").split()[1:3] == [f"s{k}pe", "vcc"]
        toks = line(text, f"xd{k}").split()
        assert toks[1:3] == [f"s{k}p", f"s{k}n"]
        assert tuple(toks[3:5]) == clocks[k]
        assert toks[5:7] == [f"d{k}p", f"d{k}n"] and toks[7] == "vbd"
        # the chain's next latch (phi(k+3)) loads the tap as in retime_taps
        nxt = line(text, f"xl3{k}").split()
        assert nxt[1:3] == [f"d{k}p", f"d{k}n"] and tuple(nxt[3:5]) == clocks[(k + 1) % 4]


def test_data_streams_are_prbs7_split_four_ways_in_order():
    text = deck()
    bits = carve.out_bits()
    # stream k's p source: its level at the middle of each period is its bit
    for k in range(4):
        pts = line(text, f"vs{k}p").split("pwl(")[1].rstrip(")").split()
        t = np.array(pts[0::2], float)
        v = np.array(pts[1::2], float)
        t_change = carve.T0 + (k + 1) * carve.UI - carve.PERIOD
        mid = t_change + (np.arange(1, 40) + 0.5) * carve.PERIOD
        got = (np.interp(mid, t, v) > -0.15).astype(int)
        assert np.array_equal(got, bits[k::4][1:40])


def test_start_is_a_supply_ramp_with_uic_on_one_thread():
    text = deck()
    assert re.search(r"^vvcc vcc 0 pwl\(0 0 5\.000e-10 \{vcc\}\)$", text, re.M)
    assert re.search(r"^vvdd vdd 0 pwl\(0 0 5\.000e-10 \{vdd\}\)$", text, re.M)
    tran = line(text, "tran").split()
    assert tran[-1] == "uic" and float(tran[1]) == pytest.approx(carve.T_MAX_STEP)
    assert float(tran[2]) == pytest.approx(carve.stop_time())
    assert "set num_threads=1" in text.splitlines()


def test_compare_covers_127_bits_after_the_settling():
    f = carve.first_bit()
    assert carve.T0 + f * carve.UI >= carve.T_SETTLE
    assert carve.T0 + (f - 1) * carve.UI < carve.T_SETTLE
    assert carve.N_BITS >= 127


def test_no_ideal_controlled_source_or_switch_in_the_deck():
    text = deck()
    for l in text[:text.index(".control")].splitlines():
        if l.startswith(("*", ".", "+")) or not l.strip():
            continue
        assert l[0].lower() in "vrcxi", l     # sources, kit-free R and C, instances
        if l[0].lower() == "i":
            assert l.split()[:3] == ["iiref", "vcc", "iref"]


# ---------------------------------------------------------------- bad input

def test_a_missing_cell_fails():
    with pytest.raises(ValueError, match="ffe_driver"):
        carve.deck(HEADER, netlist(leave_out=("ffe_driver",)), "tt")


def test_carve_ports_in_another_order_fail():
    ports = dict(PORTS)
    p = list(ports["carve_mux4"])
    p[17], p[18] = p[18], p[17]            # vbl and vbh swapped
    ports["carve_mux4"] = p
    with pytest.raises(ValueError, match="carve_mux4's ports"):
        carve.deck(HEADER, netlist(ports), "tt")


def test_driver_ports_in_another_order_fail():
    ports = dict(PORTS)
    p = list(ports["ffe_driver"])
    p[2], p[4] = p[4], p[2]                # mainp and postp swapped
    ports["ffe_driver"] = p
    with pytest.raises(ValueError, match="ffe_driver's ports"):
        carve.deck(HEADER, netlist(ports), "tt")


def test_unknown_corner_and_empty_header_fail():
    with pytest.raises(ValueError, match="corner"):
        carve.deck(HEADER, netlist(), "nokit_tt")
    with pytest.raises(ValueError, match="header"):
        carve.deck("  \n", netlist(), "tt")


def test_signoff_run_without_netlist_fails(tmp_path, monkeypatch):
    h = tmp_path / "h.spice"
    h.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_NETLIST"):
        carve.main([])


# ---------------------------------------------------------------- the measurement

EDGES = (0.0, 110e-12, 205e-12, 295e-12)   # window k opens at T0 + EDGES[k] (mod 400 ps)
WIDTHS = (110.0, 95.0, 90.0, 105.0)        # ps: unequal, no two alike


def synthetic(path, lag=2, dead=30e-12, flip=None, t_end=None):
    """op - on of the PRBS stream with `lag` bits of latency, 0 V for `dead` around each
    bit change (a closed zone), +-0.3 V elsewhere; window nets w0..w3 with WIDTHS.
    flip: an output bit index sent inverted."""
    dt = 1e-12
    t_end = carve.stop_time() if t_end is None else t_end
    t = np.arange(0, t_end + dt / 2, dt)
    bits = carve.out_bits().astype(int).copy()
    if flip is not None:
        bits[flip] ^= 1
    start = carve.T0 + lag * carve.UI             # bit n occupies [start + n UI, +UI)
    n = np.floor((t - start) / carve.UI).astype(int)
    b = np.where((n >= 0) & (n < len(bits)), bits[np.clip(n, 0, len(bits) - 1)], 0)
    v = np.where(b == 1, 0.3, -0.3)
    # the dead zone around every boundary where the bit changes
    edge = start + np.round((t - start) / carve.UI) * carve.UI
    k = np.round((edge - start) / carve.UI).astype(int)
    changes = np.zeros(len(t), bool)
    ok = (k >= 1) & (k < len(bits))
    changes[ok] = bits[k[ok]] != bits[k[ok] - 1]
    v = np.where(changes & (np.abs(t - edge) < dead / 2), 0.0, v)
    op, on = 2.4 + v / 2, 2.4 - v / 2
    # windows: trapezoids with 20 ps ramps centred on their hand-overs
    w = []
    opens = np.array(EDGES)
    closes = np.roll(opens, -1) + np.array([0, 0, 0, carve.PERIOD])
    for k in range(4):
        ph = (t - carve.T0 - opens[k]) % carve.PERIOD
        width = closes[k] - opens[k]
        ramp = 20e-12
        up = np.clip((ph + ramp / 2) / ramp, 0, 1)
        down = np.clip((width - ph + ramp / 2) / ramp, 0, 1)
        # just before the next opening ph nears PERIOD: that opening's ramp up
        up_next = np.clip((ph - carve.PERIOD + ramp / 2) / ramp, 0, 1)
        level = np.maximum(np.minimum(up, down), up_next)
        w.append(1.2 + 0.3 * level)
    cols = [op, on] + w
    with open(path, "w") as f:
        for i in range(len(t)):
            f.write(" ".join(f"{t[i]:.6e} {c[i]:.6e}" for c in cols) + "\n")
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("carve") / "carve.txt")


def test_measure_gives_the_known_eye_and_windows(clean):
    out = carve.measure(clean)
    assert out["errors"] == 0 and out["bits"] == 127
    # 30 ps of the 100 closed around each change: 0.70 UI open (one 2 ps phase step)
    assert abs(out["eye_width_ui"] - 0.70) <= 0.021
    assert out["eye_height_mv"] == pytest.approx(600.0, abs=1.0)
    assert out["latency_bits"] == 3          # lag 2 after the bit before the first compared
    # falling crossings at the start of the 30 ps dead zone, rising at its end: 28 to 30 ps
    # by where the 1 ps samples fall, across the UI's end (the changes sit at phase 0)
    assert 27.5 <= out["crossing_spread_ps"] <= 30.5
    for k in range(4):
        assert out[f"window{k}_ps"] == pytest.approx(WIDTHS[k], abs=0.5)


def test_crossing_spread_in_both_orders_and_too_few_crossings():
    t = np.arange(0, 4e-9, 1e-12)
    # crossings at phase 20 ps then 25 ps, and 25 then 20: 5 ps either way
    for a, b in ((20e-12, 25e-12), (25e-12, 20e-12)):
        ph = np.where(np.arange(len(t)) // 100 % 2 == 0, a, b)
        v = np.sin(2 * np.pi * (t - ph) / (2 * carve.UI))
        got = carve.crossing_spread(t, v, 0.2e-9, 3.8e-9)
        assert got == pytest.approx(5e-12, abs=0.3e-12)
    with pytest.raises(ValueError, match="crossings"):
        carve.crossing_spread(t, np.sin(2 * np.pi * t / 1e-9), 0.2e-9, 3.8e-9)


def test_a_wrong_bit_is_counted(tmp_path):
    f = carve.first_bit() + 40
    out = carve.measure(synthetic(tmp_path / "carve.txt", flip=f))
    assert out["errors"] == 1


def test_a_run_that_stopped_early_fails(tmp_path):
    p = synthetic(tmp_path / "carve.txt", t_end=carve.stop_time() - 2e-9)
    with pytest.raises(ValueError, match="stopped"):
        carve.measure(p)


def test_a_garbled_or_missing_file_fails(tmp_path, clean):
    with pytest.raises(ValueError):
        carve.measure(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    rows = clean.read_text().splitlines()
    rows[500] = rows[500].rsplit(" ", 1)[0]        # one column short
    bad.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        carve.measure(bad)


def test_a_flat_output_fails(tmp_path, clean):
    w = lanemeas.read_wrdata(clean, ["op", "on", "w0", "w1", "w2", "w3"])
    flat = tmp_path / "flat.txt"
    cols = [w["op"] * 0 + 2.4, w["on"] * 0 + 2.4] + [w[f"w{k}"] for k in range(4)]
    with open(flat, "w") as f:
        for i in range(len(w["time"])):
            f.write(" ".join(f"{w['time'][i]:.6e} {c[i]:.6e}" for c in cols) + "\n")
    with pytest.raises(ValueError, match="toggle"):
        carve.measure(flat)


# ---------------------------------------------------------------- the inner VBC

def test_inner_devices_found_by_group():
    dev = carve.inner_devices(netlist())
    assert [d for d, _ in dev["data"]] == [f"xqd{k}{s}" for k in range(4) for s in "pn"]
    assert [d for d, _ in dev["steer"]] == [f"xqs{k}" for k in range(4)]
    assert len(dev["out_tail"]) == 12 and all(m == "npn13g2v" for _, m in dev["out_tail"])
    # the schematic's names and nets serve as well
    sch = [re.sub(r"_w_\w+", "", ln) for ln in CARVE_HBTS]
    sch = [f"XQT{i} " + ln.split(None, 1)[1] if ln.startswith(("X9", "X1")) else ln
           for i, ln in enumerate(sch)]
    assert len(carve.inner_devices(netlist(carve_body=sch))["out_tail"]) == 12


def test_deck_saves_every_inner_vbc():
    text = deck()
    want = ["@q.x1.xqd0p.qnpn13g2[vbc]", "@q.x1.xqs3.qnpn13g2[vbc]", "@q.x1.x109.qnpn13g2v[vbc]"]
    saved = [l for l in text.splitlines() if l.startswith(".save @q.")]
    assert len(saved) == 1 and len(saved[0].split()) == 1 + 24
    wr = [l for l in text.splitlines() if l.startswith("wrdata carve_vbc.txt")]
    assert len(wr) == 1 and wr[0].split()[2:] == saved[0].split()[1:]
    for v in want:
        assert v in saved[0].split()


@pytest.mark.parametrize("drop", ["XQD2N", "XQS1", "X105"])
def test_a_missing_inner_device_fails(drop):
    body = [ln for ln in CARVE_HBTS if not ln.startswith(drop + " ")]
    with pytest.raises(ValueError, match="group"):
        carve.deck(HEADER, netlist(carve_body=body), "tt")


def test_measure_inner_known_answer(tmp_path):
    """Every device at -0.5 V, but xqd1n at 0.30 V inside the compare (0.40 V outside it,
    not counted), x107 at 0.40 V; at ss_hot the limits are 0.37 V (npn13G2) and 0.45 V
    (tail): margins 0.07, 0.87 (steer at -0.5 V) and 0.05 V."""
    dev = carve.inner_devices(netlist())
    names = [i for g, _, _ in carve.INNER for i, _ in dev[g]]
    t = np.linspace(0, 10e-9, 101)
    t_a, t_b = 2e-9, 8e-9
    cols = {n: np.full_like(t, -0.5) for n in names}
    cols["xqd1n"] = np.where((t > 4e-9) & (t < 5e-9), 0.30, -0.5)
    cols["xqd1n"][t > 9e-9] = 0.40
    cols["x107"] = np.where(t > 6e-9, 0.40, -0.5)
    path = tmp_path / "carve_vbc.txt"
    with open(path, "w") as f:
        for i in range(len(t)):
            f.write(" ".join(f"{t[i]:.6e} {cols[n][i]:.6e}" for n in names) + "\n")
    out, where = carve.measure_inner(path, dev, "ss_hot", t_a, t_b)
    assert out["vbci_data_max_v"] == pytest.approx(0.30)
    assert out["vbci_data_margin_v"] == pytest.approx(0.07)
    assert out["vbci_steer_margin_v"] == pytest.approx(0.87)
    assert out["vbci_out_tail_limit_v"] == pytest.approx(0.45)
    assert out["vbci_out_tail_margin_v"] == pytest.approx(0.05)
    assert where == {"data": "xqd1n", "steer": "xqs0", "out_tail": "x107"}
    with pytest.raises(ValueError):
        carve.measure_inner(tmp_path / "none.txt", dev, "ss_hot", t_a, t_b)
