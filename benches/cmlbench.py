"""What the HBT CML block benches share: the clock sources' L2 levels, the edge ramp,
the bias stand-in and a PWL formatter.

Used by cml_latch_tran, cml_buf_tran, cml_div2_tran and cml_ser2_tran; BIAS_N and
crossings by cml_mux2_tran, retime_taps_tran and carve_mux4_tran (BIAS_N).
The inner base-collector helpers at the end (INNER_LIMIT, INNER_GROUPS, inner_devices,
inner_wrdata, inner_read, inner_judge, inner_lines) let the HBT CML block benches save
every judged HBT's inner VBC and judge it per cell and device group (benches/hbtjunction.py).
"""
from __future__ import annotations

import numpy as np

# VBE of an npn13G2 Nx=1 follower at 1.5 mA (the output followers of cml_buf), from an
# operating-point run of the kit's model at each corner: sets the L2 level of the clock
# sources (L2 high = vcc - VBE, low 0.3 V below).
VBE_FOLLOWER = {"tt": 0.891, "ss_hot": 0.856, "ss_cold": 0.930, "ff_cold": 0.893}
RAMP = 25e-12 / 0.8     # linear ramp whose 10-90 % time is 25 ps

BIAS = """* bias stand-in: 50 uA reference (1 Mohm output resistance) into one tail unit
iref vcc bref 50u
rref vcc bref 1meg
xqr bref vb er 0 npn13G2v Nx=1 El=1
xrr er 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xqh vcc bref vb 0 npn13G2v Nx=1 El=1
xrh vb 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0
xcvb vb 0 cap_cmim w=20e-6 l=20e-6 m=1
"""


def pwl(times_levels: list[tuple[float, float]]) -> str:
    """ngspice PWL points from (time, level) pairs."""
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in times_levels)


# The bias stand-in as a template for benches that need several: {n} names the copy,
# {vb} its bias line; the 40 x 40 um MIM on bref holds the reference node.
BIAS_N = """* bias stand-in {n}: 50 uA reference (1 Mohm output resistance) into one tail unit
iref{n} vcc bref{n} 50u
rref{n} vcc bref{n} 1meg
xqr{n} bref{n} {vb} er{n} 0 npn13G2v Nx=1 El=1
xrr{n} er{n} 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xqh{n} vcc bref{n} {vb} 0 npn13G2v Nx=1 El=1
xrh{n} {vb} 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0
xcvb{n} {vb} 0 cap_cmim w=20e-6 l=20e-6 m=1
xcbr{n} bref{n} 0 cap_cmim w=40e-6 l=40e-6 m=1
"""


def crossings(t: np.ndarray, v: np.ndarray, rising: bool | None = None) -> np.ndarray:
    """Zero crossings of v (rising, falling or both when None), linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings needs two equal-length arrays of at least two points")
    s = v > 0
    up, down = ~s[:-1] & s[1:], s[:-1] & ~s[1:]
    sel = up if rising is True else down if rising is False else (up | down)
    i = np.nonzero(sel)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])



# ---- inner base-collector junction of every HBT of the cells a bench judges ----------
#
# The kit's collector resistance puts the intrinsic junction (VBIC's `vbc`, bi to ci) 0.1
# to 0.2 V further forward than the terminals (docs/failures/hbt-inner-vbc-limit.md).
# INNER_LIMIT is the limit of docs/architecture.md per device kind and corner, V: the inner
# VBC at which fT (f |h21| at 20 GHz) falls 10 % below its value at -0.3 V
# (benches/hbt_vbc_limit.py: npn13G2 the lowest over 0.3 to 3 mA per emitter; npn13G2v
# El=1 switched at 0.3 mA/um; tail and bias units at 50 uA/um judged as current sources:
# where their output resistance halves). benches/carve_mux4_tran.py takes them from here.
INNER_LIMIT = {
    "npn13G2": {"tt": 0.55, "ss_hot": 0.37, "ss_cold": 0.58, "ff_cold": 0.63},
    "npn13G2v_switch": {"tt": 0.39, "ss_hot": 0.19, "ss_cold": 0.46, "ff_cold": 0.46},
    "npn13G2v_tail": {"tt": 0.57, "ss_hot": 0.45, "ss_cold": 0.62, "ff_cold": 0.61},
}
_KIND_MODEL = {"npn13G2": "npn13g2", "npn13G2v_switch": "npn13g2v", "npn13G2v_tail": "npn13g2v"}

# Device groups of each HBT CML cell by the schematic's instance names: (group, kind whose
# limit applies, name pattern). Switched npn13G2 (pairs, followers) take the npn13G2
# limit; switched npn13G2v (cml_buf's El=2.5 pair at about 0.3 mA/um, dcc_lim's pair and
# followers at 0.05 to 0.1 mA/um, dcc_corr's input pair at 0.6 mA/um: the limit was made
# at El=1, 0.3 mA/um) the npn13G2v switched limit; tails, current-source units, the
# DAC's units and cascodes (static currents) and bias_gen's devices the tail limit.
INNER_GROUPS = {
    "cml_latch": (("data", "npn13G2", r"XQ[12]"), ("hold", "npn13G2", r"XQ[34]"),
                  ("clock", "npn13G2", r"XQ[56]"), ("tail", "npn13G2v_tail", r"XQ7"),
                  ("bias", "npn13G2v_tail", r"XQ[RD]")),
    "cml_mux2": (("data", "npn13G2", r"XQ[1-4]"), ("select", "npn13G2", r"XQ[56]"),
                 ("tail", "npn13G2v_tail", r"XQ7"), ("bias", "npn13G2v_tail", r"XQ[RD]")),
    "cml_buf": (("pair", "npn13G2v_switch", r"XQ[12]"), ("tail", "npn13G2v_tail", r"XQ3[A-Z]?"),
                ("follower", "npn13G2", r"XQ[45]"),
                ("foll_tail", "npn13G2v_tail", r"XQ[67][A-Z]?")),
    "clk_in": (("pair", "npn13G2", r"XQ[12]"), ("tail", "npn13G2v_tail", r"XQT[A-Z]"),
               ("follower", "npn13G2", r"XQE[PN]"), ("foll_tail", "npn13G2v_tail", r"XQS[PN]")),
    "dcc_corr": (("a_pair", "npn13G2v_switch", r"XQA[12]"),
                 ("a_tail", "npn13G2v_tail", r"XQTA[A-Z]"),
                 ("cascode", "npn13G2v_tail", r"XQC[NP][12]"),
                 ("dac", "npn13G2v_tail", r"XQD[NP]([0-9]|X)"),
                 ("b_pair", "npn13G2", r"XQB[12]"), ("b_tail", "npn13G2v_tail", r"XQTB[A-Z]"),
                 ("follower", "npn13G2", r"XQE[PN]"),
                 ("foll_tail", "npn13G2v_tail", r"XQS[PN][A-Z]?")),
    "dcc_lim": (("pair", "npn13G2v_switch", r"XQ[12]"), ("tail", "npn13G2v_tail", r"XQ3"),
                ("follower", "npn13G2v_switch", r"XQ[45][A-Z]?"),
                ("foll_tail", "npn13G2v_tail", r"XQ[67]")),
    "cmos2cml": (("pair", "npn13G2", r"XQ[12]"), ("tail", "npn13G2v_tail", r"XQ3")),
    "bias_gen": (("ref", "npn13G2v_tail", r"XQR"), ("helper", "npn13G2v_tail", r"XQF"),
                 ("diode", "npn13G2v_tail", r"XQDI"), ("sense", "npn13G2v_tail", r"XQS")),
}
_HBT_MODELS = ("npn13g2", "npn13g2v")


def inner_devices(cells: dict, top: list[list[str]], keep=None,
                  groups: dict | None = None) -> dict[str, tuple[str, str, str, str]]:
    """Every kit HBT under the deck's instances `top` (token lists of instance lines, as
    benches/clk_tree_tran.py's subckts gives a subcircuit's), flattened through `cells`
    (its subckts map): {path: (model, cell, group, kind)}, path the hierarchical instance
    name (`xser0.xmux.xq1`), cell the subcircuit that holds the device.

    keep: the cells whose HBTs are judged (None: every cell met); the others' devices are
    left to their own benches. An HBT straight in `top` is a bench part and not judged.
    Raises ValueError when a kept cell has no group table, an HBT of it matches no group
    or its model is not its group's kind, a sub-instance's net count differs from its
    cell's ports, or no device is found."""
    import re
    groups = INNER_GROUPS if groups is None else groups
    out: dict[str, tuple[str, str, str, str]] = {}

    def walk(cell: str, prefix: str, seen: tuple[str, ...]) -> None:
        if cell in seen:
            raise ValueError(f"{cell} instantiates itself")
        for tok in cells[cell][1]:
            if not tok[0].lower().startswith("x"):
                continue
            nets = [t for t in tok[1:] if "=" not in t]
            if not nets:
                raise ValueError(f"an instance without a model: {' '.join(tok)}")
            model, path = nets[-1], f"{prefix}{tok[0].lower()}"
            if model.lower() in _HBT_MODELS:
                if len(nets) != 5:
                    raise ValueError(f"{path}: an HBT without 4 pins")
                if cell == "__top__" or (keep is not None and cell not in keep):
                    continue
                table = groups.get(cell)
                if table is None:
                    raise ValueError(f"{cell} has no device groups (cmlbench.INNER_GROUPS)")
                hit = [(g, k) for g, k, pat in table if re.fullmatch(pat, tok[0], re.I)]
                if not hit:
                    raise ValueError(f"{cell}: HBT {tok[0]} is in no device group")
                if len(hit) > 1:
                    raise ValueError(f"{cell}: HBT {tok[0]} is in two device groups")
                g, kind = hit[0]
                if _KIND_MODEL.get(kind) != model.lower():
                    raise ValueError(f"{cell}: {tok[0]} is {model}, its group {g} takes {kind}")
                out[path] = (model.lower(), cell, g, kind)
            elif model in cells:
                if len(cells[model][0]) != len(nets) - 1:
                    raise ValueError(f"{path}: {len(nets) - 1} nets for the "
                                     f"{len(cells[model][0])} ports of {model}")
                walk(model, f"{path}.", seen + (cell,))

    cells = dict(cells)
    cells["__top__"] = ([], [list(t) for t in top])
    walk("__top__", "", ())
    if not out:
        raise ValueError("no HBT of the judged cells found under the bench's instances")
    return out


def inner_wrdata(devs: dict, stem: str = "vbci", per_file: int = 40) -> tuple[list[str], list[str], list]:
    """Deck lines for the inner VBC of every device of `devs` (inner_devices): the .save
    lines (with `.save all`, so that every node stays saved) and the control lines that
    write them, at most `per_file` vectors a file (STEM_K.txt); and the chunks
    [(file name, [paths])] that inner_read reads back."""
    import hbtjunction
    names = list(devs)
    saves = [".save all"]
    ctl, chunks = [], []
    for k in range(0, len(names), per_file):
        part = names[k:k + per_file]
        vecs = [hbtjunction.vector_name(p, devs[p][0]) for p in part]
        saves += [f".save {v}" for v in vecs]
        fname = f"{stem}_{k // per_file}.txt"
        ctl.append(f"wrdata {fname} " + " ".join(vecs))
        chunks.append((fname, part))
    return saves, ctl, chunks


def inner_read(rundir, chunks) -> dict:
    """{"time": t, path: waveform} from the files inner_wrdata's lines wrote; every file
    must have the same time axis (ValueError otherwise, or for a missing file)."""
    from pathlib import Path
    import lanemeas
    out: dict = {}
    for fname, part in chunks:
        w = lanemeas.read_wrdata(Path(rundir) / fname, part)
        if "time" in out and not np.array_equal(out["time"], w["time"]):
            raise ValueError(f"{fname}: another time axis than the first inner-VBC file")
        out.update(w)
    if "time" not in out:
        raise ValueError("no inner-VBC file to read")
    return out


def inner_judge(t, waves, devs: dict, corner: str, t_from: float | None = None,
                t_to: float | None = None) -> dict:
    """Worst inner VBC of each cell's device group against its limit at `corner`.

    waves: {path: waveform on t} for every device of `devs`. Returns {"groups": {label:
    (device, worst V, time s, limit V, margin V)}, "margin_min": V, "ok": 0 or 1}, label
    CELL_GROUP; a negative margin is over the limit. Raises ValueError on a missing
    waveform, an unknown corner or kind (and hbtjunction's errors)."""
    import hbtjunction
    missing = [p for p in devs if p not in waves]
    if missing:
        raise ValueError(f"no inner-VBC waveform for {', '.join(missing[:5])}")
    res = hbtjunction.worst_forward(t, {p: waves[p] for p in devs}, t_from=t_from, t_to=t_to)
    members: dict[str, list[str]] = {}
    kinds: dict[str, str] = {}
    for p, (_, cell, g, kind) in devs.items():
        label = f"{cell}_{g}"
        members.setdefault(label, []).append(p)
        if kinds.setdefault(label, kind) != kind:
            raise ValueError(f"group {label} mixes kinds {kinds[label]} and {kind}")
    limits = {}
    for label, kind in kinds.items():
        if kind not in INNER_LIMIT:
            raise ValueError(f"no inner-VBC limit for kind {kind}")
        if corner not in INNER_LIMIT[kind]:
            raise ValueError(f"no inner-VBC limit at corner {corner!r}")
        limits[label] = INNER_LIMIT[kind][corner]
    worst = hbtjunction.worst_by_group(res, members)
    marg = hbtjunction.margins(worst, limits)
    groups = {g: (d, v, tw, limits[g], marg[g]) for g, (d, v, tw) in worst.items()}
    m = min(marg.values())
    return {"groups": groups, "margin_min": m, "ok": int(m >= 0)}


def inner_lines(judged: dict, prefix: str = "") -> list[str]:
    """The figures of inner_judge as printed lines: PREFIXvbci_LABEL_max_v, _limit_v,
    _margin_v, _at_ns, a `PREFIXvbci_LABEL_device: PATH` line, then
    PREFIXvbci_margin_min_v and PREFIXinner_vbc_ok."""
    out = []
    for label, (dev, v, tw, lim, m) in judged["groups"].items():
        out += [f"{prefix}vbci_{label}_max_v = {v:.4g}", f"{prefix}vbci_{label}_limit_v = {lim:.4g}",
                f"{prefix}vbci_{label}_margin_v = {m:.4g}", f"{prefix}vbci_{label}_at_ns = {tw * 1e9:.4g}",
                f"{prefix}vbci_{label}_device: {dev}"]
    out += [f"{prefix}vbci_margin_min_v = {judged['margin_min']:.4g}",
            f"{prefix}inner_vbc_ok = {judged['ok']}"]
    return out


def inner_for_deck(netlists, deck_lines, keep) -> dict[str, tuple[str, str, str, str]]:
    """inner_devices for a bench deck: the subcircuits of the `netlists` files (their
    text, through benches/clk_tree_tran.py's subckts) and the deck's own instance lines
    (every line of `deck_lines` that starts with x, a string of several lines split)."""
    from pathlib import Path
    import clk_tree_tran
    text = []
    for p in netlists:
        p = Path(p)
        if not p.is_file():
            raise ValueError(f"missing netlist {p}")
        text.append(p.read_text())
    cells = clk_tree_tran.subckts("\n".join(text))
    top = [ln.split() for chunk in deck_lines for ln in str(chunk).splitlines()
           if ln.strip()[:1] in ("x", "X")]
    return inner_devices(cells, top, keep=keep)
