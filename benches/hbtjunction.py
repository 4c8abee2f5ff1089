"""Worst forward base-collector voltage of HBTs at their inner junction, from waveforms.

The kit's npn13G2 and npn13G2v are ngspice's VBIC (level 9) inside a subcircuit; the
instance parameter `vbc` of the VBIC instance is the intrinsic junction's voltage (bi to
ci, behind the base and collector resistances), which a bench saves in a transient with
`.save @q.PATH.qnpn13g2[vbc]` (vector_name gives the name). This module takes such
waveforms of many devices and finds, for each, its most forward value and when it
happened, the worst over all of them, and the worst of each named group of devices.
Nothing here runs a simulator.

Every bad input raises ValueError: no devices, a time axis that is not strictly rising,
NaN or infinite samples, a waveform of another length, a window with no sample in it,
a group naming a device that was not given.
"""
from __future__ import annotations

from typing import Mapping, Sequence

import numpy as np

_INSTANCE = {"npn13g2": "qnpn13g2", "npn13g2v": "qnpn13g2v"}


def vector_name(path: str, model: str = "npn13G2", param: str = "vbc") -> str:
    """The ngspice vector of a kit HBT's VBIC instance parameter, e.g.
    vector_name("x1.xqd0p") = "@q.x1.xqd0p.qnpn13g2[vbc]": `path` is the hierarchical
    instance name of the kit subcircuit (top instance first, dot-separated)."""
    inst = _INSTANCE.get(model.lower())
    if inst is None:
        raise ValueError(f"unknown HBT model {model!r}: npn13G2 or npn13G2v")
    parts = path.lower().split(".")
    if not path or any(not p or p != p.strip() or " " in p for p in parts):
        raise ValueError(f"bad instance path {path!r}")
    return f"@q.{'.'.join(parts)}.{inst}[{param}]"


def subckt_hbts(netlist: str, cell: str) -> tuple[list[str], list[tuple[str, str, list[str], str]]]:
    """(ports, HBTs) of `.subckt CELL` in a netlist: the ports in lower case and, for each
    npn13G2 or npn13G2v call, (instance in lower case, model, its pins in lower case,
    the joined line). Continuation lines are joined; the kit's HBTs have four pins (c b e
    s), and a call with another count raises ValueError."""
    lines: list[str] = []
    for ln in netlist.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    inside, ports, out = False, [], []
    for ln in lines:
        toks = ln.split()
        if not toks:
            continue
        low = toks[0].lower()
        if low == ".subckt":
            inside = len(toks) > 1 and toks[1].lower() == cell.lower()
            if inside:
                ports = [t.lower() for t in toks[2:]]
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not low.startswith("x"):
            continue
        pos = [t for t in toks[1:] if "=" not in t]
        model = pos[-1].lower() if pos else ""
        if model not in ("npn13g2", "npn13g2v"):
            continue
        pins = [q.lower() for q in pos[:-1]]
        if len(pins) != 4:
            raise ValueError(f"an HBT with {len(pins)} pins: {ln!r}")
        out.append((low, model, pins, ln))
    return ports, out


def _axis(t) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("the time axis must be one row of at least two points")
    if not np.all(np.isfinite(t)):
        raise ValueError("the time axis holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the time axis is not strictly rising")
    return t


def worst_forward(t, vbc: Mapping[str, Sequence[float]], t_from: float | None = None,
                  t_to: float | None = None) -> dict:
    """Most forward inner VBC of each device over [t_from, t_to] (the whole run if None).

    t: time axis, s. vbc: {device name: waveform of its inner VBC, V, on t}.
    Returns {"devices": {name: (value V, time s)}, "worst": (name, value V, time s)};
    "worst" is the device with the largest value (the first of equal ones in the
    mapping's order), its time the first sample at that value."""
    t = _axis(t)
    if not isinstance(vbc, Mapping) or not vbc:
        raise ValueError("no device waveforms given")
    lo = t[0] if t_from is None else float(t_from)
    hi = t[-1] if t_to is None else float(t_to)
    if not (np.isfinite(lo) and np.isfinite(hi)) or hi < lo:
        raise ValueError(f"bad window {lo:.4e} .. {hi:.4e} s")
    keep = (t >= lo) & (t <= hi)
    if not keep.any():
        raise ValueError(f"no sample between {lo:.4e} and {hi:.4e} s")
    devices = {}
    for name, wave in vbc.items():
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"bad device name {name!r}")
        try:
            v = np.asarray(wave, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name}: the waveform is not numeric") from None
        if v.shape != t.shape:
            raise ValueError(f"{name}: {v.size} samples against {t.size} time points")
        if not np.all(np.isfinite(v)):
            raise ValueError(f"{name}: NaN or infinite samples")
        vk, tk = v[keep], t[keep]
        k = int(np.argmax(vk))
        devices[name] = (float(vk[k]), float(tk[k]))
    name = max(devices, key=lambda n: devices[n][0])
    return {"devices": devices, "worst": (name, *devices[name])}


def worst_by_group(result: dict, groups: Mapping[str, Sequence[str]]) -> dict:
    """{group: (device, value V, time s)} for the worst device of each group of a
    worst_forward result. Every device named must be in the result; a group may not
    be empty."""
    try:
        devices = result["devices"]
    except (TypeError, KeyError):
        raise ValueError("not a worst_forward result") from None
    out = {}
    for group, names in groups.items():
        names = list(names)
        if not names:
            raise ValueError(f"group {group!r} is empty")
        missing = [n for n in names if n not in devices]
        if missing:
            raise ValueError(f"group {group!r}: no waveform for {', '.join(missing)}")
        name = max(names, key=lambda n: devices[n][0])
        out[group] = (name, *devices[name])
    return out


def margins(worst: Mapping[str, tuple], limits: Mapping[str, float]) -> dict[str, float]:
    """Limit less worst value, V, of each group of worst_by_group (negative: over).
    Every group needs a limit."""
    missing = [g for g in worst if g not in limits]
    if missing:
        raise ValueError(f"no limit for {', '.join(missing)}")
    return {g: float(limits[g]) - float(worst[g][1]) for g in worst}
