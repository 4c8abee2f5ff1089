#!/usr/bin/env python3
"""Inner base-collector voltage of every HBT of the drawn ffe_driver, near-end setting.

The kit's npn13G2 and npn13G2v are VBIC instances (Qnpn13G2, Qnpn13G2v) inside their
subcircuits; the instance's `vbc` is the intrinsic junction's voltage (bi to ci), which
the collector resistance (RCX + RCI) puts 0.1 to 0.2 V more forward than the terminals
at the pairs' current. This bench saves @q.xdrv.<device>.qnpn13g2[vbc] (qnpn13g2v for
the tails and the vgh units) of every HBT in the driver's netlist, as extracted, and
prints the largest forward value of each group in each run.

Circuit: benches/nearend.py's (ffe_driver with pad_esd on each pad into its reference
load, 50 ohm per side to vcc; vb from bias_gen with a 50 uA reference of
1 Mohm; the three tap inputs from sources at L1, high vcc and low vcc - 0.3 V, with
25 ps 10-90 % edges behind 60 ohm, carve_mux4's output resistance). The codes are
static, each thermometer pin from its own source through 1 kohm (vss or vdd).

Pattern (main; pre carries the bit after main's, post the bit before), 10 Gb/s from
T0 = 400 ps: 1010, 31 ones, 31 zeros, 1001 (70 bits, 7.45 ns): the runs of 31 equal
symbols of the near-end bench. Runs, one ngspice
process, each from its own operating point: off (pre 0, post 0), pre1 (1, 0), post1
(0, 1), post7 (0, 7), pre1post5 (1, 5: the lane's code at the slow corners). The
device voltages are read from 0.5 ns to the end.

Printed, S the run's name, G the group: main (the main pairs QMA, QMB), alt (the
alternate pairs QAA, QAB), tail (the tail units on tc<k>), sink (the level-shift sinks
QLS), vgh (the vgh units QGHA, QGHB); volts:
  vbci_G_v_S      inner VBC, the largest over the group (idle pairs included)
  vbct_G_v_S      the pairs (main, alt) at their terminals: base minus collector
  vcemax_G_v_S    terminal VCE, the largest over the group (against the rating)
  vcemin_G_v_S    terminal VCE, the smallest (tail and sink: always on)
  vbci_max_v      the largest inner VBC of any pair in any run
  icc_ma_S        vcc current of the driver, pads and far end (mA)
and, as comments, the device that sets each largest value.
Exits non-zero when ngspice fails, a device's value is missing, or the netlist holds
no HBT of a group.

Usage (signoff sets SIGNOFF_*): python3 benches/ffe_driver_vbc.py
  by hand: python3 benches/ffe_driver_vbc.py --corner tt --driver build/pex/ffe_driver_rc_reduced.spice
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hbtjunction  # noqa: E402
import nearend  # noqa: E402
import spicekit  # noqa: E402

UI, RAMP, T0 = nearend.UI, nearend.RAMP, nearend.T0   # 10 Gb/s, 25 ps 10-90 % ramps, 400 ps
PATTERN = [1, 0, 1, 0] + [1] * 31 + [0] * 31 + [1, 0, 0, 1]
TSTOP = T0 + len(PATTERN) * UI + 50e-12
T_V = 0.5e-9
RUNS = (("off", 0, 0), ("pre1", 1, 0), ("post1", 0, 1), ("post7", 0, 7),
        ("pre1post5", 1, 5))
GROUPS = ("main", "alt", "tail", "sink", "vgh")
# figures of each group: inner VBC for all; terminal VBC for the pairs; terminal VCE,
# largest for all (against the rating) and smallest for the always-on units
TERMINAL_VBC = ("main", "alt")
VCE_MIN = ("tail", "sink")
PORTS = ("prep pren mainp mainn postp postn "
         + " ".join(f"ffe_pre{k}" for k in range(8)) + " "
         + " ".join(f"ffe_post{k}" for k in range(8)) + " txp txn vb_drv vccd vdd 0").split()


class BenchError(RuntimeError):
    pass


def hbts(netlist: str) -> list[dict]:
    """The HBT calls inside .subckt ffe_driver: name, model, pins (c b e s), group.
    Groups: main (QMA, QMB), alt (QAA, QAB), tail (npn13g2v with its collector on a tc
    net), sink (the level-shift sinks QLS, collector on an sc_ net), vgh (the other
    npn13g2v: the vgh units). Continuation lines are joined."""
    try:
        ports, calls = hbtjunction.subckt_hbts(netlist, "ffe_driver")
    except ValueError as e:
        raise BenchError(str(e)) from e
    out = []
    for name, model, pins, ln in calls:
        if model == "npn13g2":
            m = re.match(r"xq(ma|mb|aa|ab)", name)
            if not m:
                raise BenchError(f"an npn13g2 that is no pair of the driver: {ln!r}")
            group = "main" if m.group(1) in ("ma", "mb") else "alt"
        else:
            group = ("tail" if re.match(r"tc\d+", pins[0]) else
                     "sink" if pins[0].startswith("sc_") else "vgh")
        out.append({"name": name, "model": model, "pins": pins, "group": group,
                    "ports": ports})
    if not out:
        raise BenchError("no HBT inside .subckt ffe_driver")
    missing = [g for g in GROUPS if not any(d["group"] == g for d in out)]
    if missing:
        raise BenchError(f"no HBT of group {', '.join(missing)} in ffe_driver")
    return out


def _node(dev: dict, pin: int) -> str:
    """The bench's name for a device pin's net: a port maps to the deck's net."""
    n = dev["pins"][pin]
    if n in dev["ports"]:
        return PORTS[dev["ports"].index(n)]
    return f"xdrv.{n}"


def pwl(bits: list[int], high: float, low: float) -> str:
    """The near-end bench's sources (nearend.pwl), each run from bit 0's level at t = 0."""
    return nearend.pwl(bits, high, low, balanced=False)


def deck(header: str, netlist: str, devices: list[dict], vdd: float, runs=RUNS) -> str:
    main = PATTERN
    pre = PATTERN[1:] + PATTERN[-1:]
    post = PATTERN[:1] + PATTERN[:-1]
    L = ["* ffe_driver_vbc: inner VBC of the driver's HBTs (Quad-Carve)", header, netlist,
         "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vdrv vcc vccd 0",
         "iiref vcc iref 50u", "rriref vcc iref 1meg", "ren en vdd 1k",
         "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen"]
    for tap, bits in (("pre", pre), ("main", main), ("post", post)):
        for side, b in (("p", bits), ("n", [1 - x for x in bits])):
            L.append(f"v{tap}{side} s{tap}{side} vcc {pwl(b, 0.0, -0.3)}")
            L.append(f"r{tap}{side} s{tap}{side} {tap}{side} 60")
    for k in range(8):
        for tap in ("pre", "post"):
            L.append(f"vk{tap}{k} sk{tap}{k} 0 0")
            L.append(f"rk{tap}{k} sk{tap}{k} ffe_{tap}{k} 1k")
    L += ["xdrv " + " ".join(PORTS) + " ffe_driver",
          "xpadp txp vccd 0 pad_esd", "xpadn txn vccd 0 pad_esd",
          "rfp txp vccd 50", "rfn txn vccd 50"]
    saves = []
    for d in devices:
        saves.append(f"@q.xdrv.{d['name']}.q{d['model']}[vbc]")
    saves += ["i(vdrv)"]
    nodes = sorted({_node(d, p) for d in devices for p in (0, 1, 2)})
    saves += [f"v({n})" for n in nodes]
    L.append(".save " + " ".join(saves))
    L += ["* gear and KLU as in benches/nearend.py", ".option method=gear", ".option klu",
          ".control", "set num_threads=1"]
    for r, (run, npre, npost) in enumerate(runs):
        on = spicekit.thermometer(npre, "pre") + spicekit.thermometer(npost, "post")
        for k in range(8):
            L.append(f"alter @vkpre{k}[dc] = {vdd if on[k] else 0:g}")
            L.append(f"alter @vkpost{k}[dc] = {vdd if on[8 + k] else 0:g}")
        L.append("tran 0.5p %.4gn 0 2p" % (TSTOP * 1e9))
        for i, d in enumerate(devices):
            L.append(f"meas tran qi{r}_{i} max @q.xdrv.{d['name']}.q{d['model']}[vbc]"
                     f" from={T_V:.4g} to={TSTOP:.4g}")
            L.append(f"echo \"dev {run} {d['name']} {d['group']} inner $&qi{r}_{i}\"")
            if d["group"] in TERMINAL_VBC:
                L.append(f"let vt = v({_node(d, 1)}) - v({_node(d, 0)})")
                L.append(f"meas tran qt{r}_{i} max vt from={T_V:.4g} to={TSTOP:.4g}")
                L.append(f"echo \"dev {run} {d['name']} {d['group']} terminal $&qt{r}_{i}\"")
            L.append(f"let vce = v({_node(d, 0)}) - v({_node(d, 2)})")
            L.append(f"meas tran qc{r}_{i} max vce from={T_V:.4g} to={TSTOP:.4g}")
            L.append(f"echo \"dev {run} {d['name']} {d['group']} vcemax $&qc{r}_{i}\"")
            if d["group"] in VCE_MIN:
                L.append(f"meas tran qd{r}_{i} min vce from={T_V:.4g} to={TSTOP:.4g}")
                L.append(f"echo \"dev {run} {d['name']} {d['group']} vcemin $&qd{r}_{i}\"")
        L.append(f"meas tran icc{r} avg i(vdrv) from={T_V:.4g} to={TSTOP:.4g}")
        L.append(f"echo \"run {run} icc $&icc{r}\"")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


_DEV = re.compile(r"^dev (\S+) (\S+) (\S+) (inner|terminal|vcemax|vcemin) ([-+0-9.eE]+)\s*$")
# figure name, kind of line, pick: largest or smallest over the group's devices
KINDS = (("vbci_%s_v_%s", "inner", max), ("vbct_%s_v_%s", "terminal", max),
         ("vcemax_%s_v_%s", "vcemax", max), ("vcemin_%s_v_%s", "vcemin", min))
_RUN = re.compile(r"^run (\S+) icc ([-+0-9.eE]+)\s*$")


def summarise(log: str, devices: list[dict], runs=RUNS) -> tuple[dict, dict]:
    """(figures, worst device per figure) from the deck's `dev` and `run` lines.
    Every device must have its inner value (and a pair its terminal one) in every run."""
    got: dict[tuple, float] = {}
    icc: dict[str, float] = {}
    for line in log.splitlines():
        m = _DEV.match(line.strip())
        if m:
            got[(m.group(1), m.group(2), m.group(4))] = float(m.group(5))
            continue
        m = _RUN.match(line.strip())
        if m:
            icc[m.group(1)] = float(m.group(2))
    figs, who = {}, {}
    names = [r[0] for r in runs]
    for run in names:
        if run not in icc:
            raise BenchError(f"run {run}: no vcc current printed")
        figs[f"icc_ma_{run}"] = icc[run] * 1e3
        for group in GROUPS:
            for pattern, kind, pick in KINDS:
                if kind == "terminal" and group not in TERMINAL_VBC:
                    continue
                if kind == "vcemin" and group not in VCE_MIN:
                    continue
                vals = []
                for d in devices:
                    if d["group"] != group:
                        continue
                    key = (run, d["name"], kind)
                    if key not in got:
                        raise BenchError(f"run {run}: no {kind} value of {d['name']}")
                    vals.append((got[key], d["name"]))
                if not vals:
                    raise BenchError(f"no device of group {group}")
                v, n = pick(vals)
                fig = pattern % (group, run)
                figs[fig] = v
                who[fig] = n
    worst = max(((figs[f"vbci_{g}_v_{r}"], who[f"vbci_{g}_v_{r}"], r) for r in names
                 for g in ("main", "alt")))
    figs["vbci_max_v"] = worst[0]
    who["vbci_max_v"] = f"{worst[1]} in {worst[2]}"
    return figs, who


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    spicekit.driver_arguments(ap, "vbc")
    ap.add_argument("--runs", help="with --corner: only these runs, commas between (%s)"
                    % ",".join(r[0] for r in RUNS))
    args = ap.parse_args(argv)
    try:
        header, netlist, rundir, vdd = spicekit.driver_inputs("vbc", args.corner,
                                                              args.driver, args.rundir)
        devices = hbts(netlist)
        runs = RUNS
        if args.runs:
            if not args.corner:
                raise BenchError("--runs is for runs by hand (--corner)")
            runs = tuple(r for r in RUNS if r[0] in args.runs.split(","))
            if len(runs) != len(args.runs.split(",")):
                raise BenchError(f"--runs {args.runs}: the runs are {', '.join(r[0] for r in RUNS)}")
        log = spicekit.run(deck(header, netlist, devices, vdd, runs), rundir, "vbc")
        figs, who = summarise(log, devices, runs)
    except (BenchError, spicekit.SpiceError) as e:
        print(f"ffe_driver_vbc: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.5g}")
        if name in who:
            print(f"# {name}: {who[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
