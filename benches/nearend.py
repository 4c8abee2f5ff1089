#!/usr/bin/env python3
"""nearend: the driver settled at its pads, swing, de-emphasis, droop, edges, common
mode and crossing jitter (Quad-Carve).

What it runs. ffe_driver with one pad_esd on each pad into the reference load of a
transmitter's output figures: 50 ohm per side to vcc, what a matched 50 ohm line (the
channel's impedance per line) or an instrument presents at the pads. The far end's 180 fF
sits behind the channel (benches/lane.py); placed at the pads, beside pad_esd's own
180 fF, it would read the pads twice. The channel itself (channel14) is not the load here:
its connector, 5 mm at 65 ohm and 200 fF at the pads, reflects into the first UI and would
put the channel's step into the driver's figures (taps off at tt on run I's cells, 40 um
switches: deemph_min +0.48 dB into the channel, +0.015 dB into 50 ohm). Its tail
bias vb is bias_gen's vb_drv line, from a 50 uA reference with 1 Mohm of output
resistance. The three tap inputs come from cml-level sources, not from three carve_mux4
(with the carving multiplexers, their clock buffers and latches the deck needs the
lane's start-up): each a PWL at L1 levels (high vcc, low vcc - 0.3 V) with 25 ps 10-90 %
edges, behind the output resistance of the carve_mux4 that drives it in the lane: 60 ohm
for main (its two 121 ohm load pairs in parallel), 121 ohm for pre and post (one pair). A
tap at code 0 rests as in the lane, where its carve_mux4 is powered down
(spice/qc_tx.spice): both of its inputs held at vcc behind the same resistance.

Start: an operating point with every live tap input at the midpoint of its levels
(vcc - 0.15 V on both sides), so that the level shift's capacitors and the pairs'
temperatures start balanced, then half an edge into bit 0 at T0.

Pattern, 10 Gb/s, main's bits; pre carries the bit after main's, post the bit before
(docs/architecture.md, FFE). Bit n is sent over [T0 + n UI, T0 + (n + 1) UI):
  settle    the last N_SETTLE bits of the PRBS7 stream, so that the measured period
            follows it without a break: after the balanced start, 50 bits (5 ns). The
            driver's slowest time constant is its level shift's, RD x (CC + bases),
            about 3 ns (ffe_driver's header); 127 settling bits (12.7 ns) gave the same
            figures within 1 mdB, 0.2 mV of swing and 0.01 mV rms (ss_hot and ff_cold)
  prbs      one whole PRBS7 period (127 bits, lanemeas.prbs7, seed 0x7F): measured
  runs      31 ones, then 31 zeros (taps-off run only): measured
  tail      1 0 1, so that every measured bit has both neighbours
Two runs, each from its own operating point, in two ngspice processes: taps off
(codes pre 0 / post 0), and post 7 (main 9), the largest de-emphasis that keeps a run
level (post 8 cancels it).

A bit's level is the mean of vd = v(txp) - v(txn) from 55 % to 80 % of its UI at the
pads, the UI placed by the delay from the sources' bit boundaries to the pad zero
crossings (the median over the taps-off run's measured edges; the same delay for the
post-7 run, whose main edges it shares). Over the measured PRBS7 period:
  run bits   a bit whose two neighbours and the bit before are equal to it
  isolated   a bit whose two neighbours are both opposite to it
Printed (name = value):
  swing_mvppd           high run bits' mean less low run bits' mean, taps off
  deemph_min_db         20 log10(isolated / run), taps off: 0 dB
  deemph_max_db         the same at post 7: 20 log10(16 / 2) = 18.1 dB nominal
  droop_mv, droop_pct   taps off, over each run of 31: the largest less the smallest
                        level of its run bits, symbols 3 to 30 (as in the PRBS7 period,
                        a bit whose two neighbours and the bit before are equal to it:
                        symbol 2 still carries the edge's tail and symbol 31 the next
                        edge's start), the worse of the two runs, in mV and as a
                        percentage of the same polarity's PRBS7 run level
  transition_ps         20-80 % time of the slowest edge of vd over the measured PRBS7
                        period, the worse of the two runs (txmeas.transition_times)
  ac_common_mode_mvrms  rms of (v(txp) + v(txn)) / 2 over the measured PRBS7 period,
                        the worse of the two runs (txmeas.ac_common_mode_rms)
  jitter_pp_ps, jitter_rms_ps  the zero crossings of vd over the measured period against
                        an ideal 10 GHz clock fitted to them, taps off (txmeas.crossing_jitter)
  and per run (_off, _post7): run and isolated levels, transition, common mode and
  jitter; delay_ps; the largest terminal forward VBC of the switching pairs (base bus
  against the rail it switches; the inner junctions are benches/ffe_driver_vbc.py's),
  vbc_max_v; the vcc current of the driver and its pads, icc_ma; cpu_s, the two ngspice
  processes' CPU seconds.
Every figure is read from the measured bits only, after the settling bits.

Exits non-zero when ngspice fails, a waveform is missing or garbled, or a
measurement cannot be made (txmeas raises on an input it cannot measure).

Usage (signoff sets SIGNOFF_*): python3 benches/nearend.py
  by hand: python3 benches/nearend.py --corner tt [--driver NETLIST] [--rundir DIR]
"""
from __future__ import annotations

import argparse
import concurrent.futures
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dccmeas  # noqa: E402
import lanemeas  # noqa: E402
import spicekit  # noqa: E402
import txmeas  # noqa: E402

UI = 100e-12
RAMP = 25e-12 / 0.8          # a linear ramp whose 10-90 % time is 25 ps
T0 = 400e-12
N_SETTLE = 50                # 5.0 ns of PRBS7 before the measured period (from the balanced start)
SEED = 0x7F
PRBS = [int(b) for b in lanemeas.prbs7(127, SEED)]
RUN31 = 31
TAIL = [1, 0, 1]
HIGH, LOW = 0.0, -0.3        # tap input levels against vcc (L1)
R_SRC = {"pre": 121.0, "main": 60.0, "post": 121.0}
WIN = (0.55, 0.80)           # a bit's level window, fractions of its UI at the pads
RUNS = (("off", 0, 0), ("post7", 0, 7))
STEP = "tran 0.5p {tstop:.6g}n 0 {tmax}"
T_MAX_STEP = "4p"            # the largest step: at ff_cold 2 ps gave the same deemph_min within 1 mdB,
                             # the common mode within 0.05 mV, the slowest edge within 0.4 ps,
                             # for 314 CPU s against 179
PORTS = ("prep pren mainp mainn postp postn "
         + " ".join(f"ffe_pre{k}" for k in range(8)) + " "
         + " ".join(f"ffe_post{k}" for k in range(8)) + " txp txn vb_drv vccd vdd 0").split()
# the switching pairs' base buses and the rail each one's collectors sit on
VBC_PAIRS = (("xdrv.lmainp", "txn"), ("xdrv.lmainn", "txp"), ("xdrv.lprep", "txp"),
             ("xdrv.lpren", "txn"), ("xdrv.lpostp", "txp"), ("xdrv.lpostn", "txn"))
COLS = ["txp", "txn"] + [b for b, _ in VBC_PAIRS] + ["i(vdrv)"]
# the deck's vectors of COLS, in order (a node's voltage, or the current itself)
VECTORS = [c if c.startswith("i(") else f"v({c})" for c in COLS]


class BenchError(RuntimeError):
    pass


def sequence(with_runs: bool) -> tuple[list[int], int, int]:
    """(main's bits, index of the measured PRBS7 period's first bit, index of the
    first bit of the run of 31 ones, or -1)."""
    bits = (PRBS * (N_SETTLE // len(PRBS) + 1))[-N_SETTLE:] + PRBS
    first = N_SETTLE
    run = -1
    if with_runs:
        run = len(bits)
        bits = bits + [1] * RUN31 + [0] * RUN31
    return bits + TAIL, first, run


def pwl(bits: list[int], high: float, low: float, balanced: bool = True) -> str:
    """Bit n's level over [T0 + n UI, T0 + (n + 1) UI), linear RAMP edges centred on the
    boundaries. balanced: before T0 the midpoint of the two levels (the balanced start),
    with a half-swing RAMP into bit 0 centred on T0; else bit 0's level from t = 0."""
    first = high if bits[0] else low
    pts = [(0.0, first)]
    if balanced:
        mid = (high + low) / 2
        pts = [(0.0, mid), (T0 - RAMP / 4, mid), (T0 + RAMP / 4, first)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = T0 + n * UI
            a, b = (high if bits[n - 1] else low), (high if bits[n] else low)
            pts += [(t - RAMP / 2, a), (t + RAMP / 2, b)]
    return "pwl(" + " ".join(f"{t * 1e12:.2f}p {v:g}" for t, v in pts) + ")"


def tap_bits(main: list[int]) -> dict[str, list[int]]:
    """pre carries the bit after main's, post the bit before."""
    return {"pre": main[1:] + main[-1:], "main": main, "post": main[:1] + main[:-1]}


def deck(header: str, netlist: str, vdd: float, run: tuple, out: str) -> str:
    name, npre, npost = run
    main, _, _ = sequence(name == "off")
    taps = tap_bits(main)
    tstop = T0 + len(main) * UI
    L = [f"* nearend, run {name}: ffe_driver and its pads into 50 ohm per side (Quad-Carve)",
         header, netlist,
         "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
         "* vdrv measures the vcc current of the driver, its pads and the load",
         "vdrv vcc vccd 0",
         "iiref vcc iref 50u", "rriref vcc iref 1meg", "ren en vdd 1k",
         "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen"]
    codes = {"pre": npre, "post": npost}
    for tap in ("pre", "main", "post"):
        live = tap == "main" or codes[tap] > 0
        for side, b in (("p", taps[tap]), ("n", [1 - x for x in taps[tap]])):
            src = pwl(b, HIGH, LOW) if live else "0"
            L.append(f"v{tap}{side} s{tap}{side} vcc {src}")
            L.append(f"r{tap}{side} s{tap}{side} {tap}{side} {R_SRC[tap]:g}")
    on = spicekit.thermometer(npre, "pre") + spicekit.thermometer(npost, "post")
    for k in range(8):
        for tap, bit in (("pre", on[k]), ("post", on[8 + k])):
            L.append(f"vk{tap}{k} sk{tap}{k} 0 {vdd if bit else 0:g}")
            L.append(f"rk{tap}{k} sk{tap}{k} ffe_{tap}{k} 1k")
    L += ["xdrv " + " ".join(PORTS) + " ffe_driver",
          "xpadp txp vccd 0 pad_esd", "xpadn txn vccd 0 pad_esd",
          "* the reference load: 50 ohm per side to vcc",
          "rtp txp vccd 50", "rtn txn vccd 50",
          ".save " + " ".join(VECTORS),
          "* gear and KLU, as in the lane (spice/qc_tx.spice's driver extraction fills",
          "* in under Sparse 1.3)",
          ".option method=gear", ".option klu",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          STEP.format(tstop=tstop * 1e9, tmax=T_MAX_STEP),
          "wrdata " + out + " " + " ".join(VECTORS),
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_wave(path: Path) -> dict[str, np.ndarray]:
    """The wrdata table: a header line of names, then rows of numbers."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no data rows")
    names = lines[0].split()
    want = ["time"] + VECTORS
    if [n.lower() for n in names] != [w.lower() for w in want]:
        raise BenchError(f"{path}: columns {names}, expected {want}")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as e:
        raise BenchError(f"{path}: a row that is not numbers ({e})") from e
    if data.ndim != 2 or data.shape[1] != len(want):
        raise BenchError(f"{path}: rows of unequal length")
    return {w: data[:, i] for i, w in enumerate(["t"] + COLS)}


def levels(t, vd, bits, t0) -> np.ndarray:
    """The level of every bit: the mean of vd over its 55-80 % window at the pads,
    bit n's UI starting at t0 + n UI."""
    return np.array([lanemeas._window_mean(t, vd, t0 + (n + WIN[0]) * UI,
                                           t0 + (n + WIN[1]) * UI)
                     for n in range(len(bits))])


def classify(bits: list[int], lo: int, hi: int) -> dict[str, list[int]]:
    """Indices in [lo, hi) of run bits (the two neighbours and the bit before equal)
    and isolated bits (both neighbours opposite), high and low."""
    out = {"run1": [], "run0": [], "iso1": [], "iso0": []}
    for n in range(lo, hi):
        b = bits[n]
        if bits[n - 2] == bits[n - 1] == b == bits[n + 1]:
            out[f"run{b}"].append(n)
        elif bits[n - 1] != b and bits[n + 1] != b:
            out[f"iso{b}"].append(n)
    for k, v in out.items():
        if not v:
            raise BenchError(f"the measured bits hold no {k} bit")
    return out


def pad_delay(t, vd, bits, lo, hi) -> float:
    """Median delay from the sources' bit boundaries (T0 + n UI) to the pad zero
    crossing of each edge between bits lo and hi."""
    up, down = dccmeas.crossings(t, vd)
    d = []
    for n in range(lo + 1, hi):
        if bits[n] == bits[n - 1]:
            continue
        tb = T0 + n * UI
        cand = up if bits[n] else down
        k = cand[(cand > tb) & (cand < tb + UI)]
        if k.size != 1:
            raise BenchError(f"edge into bit {n}: {k.size} pad crossings within a UI "
                             "of its source edge")
        d.append(k[0] - tb)
    if len(d) < 16:
        raise BenchError(f"only {len(d)} edges to place the UI")
    return float(np.median(d))


def measure(w: dict, name: str, delay: float | None) -> dict[str, float]:
    """The figures of one run from its waveform (delay: the taps-off run's, or None
    to measure it here)."""
    bits, first, run = sequence(name == "off")
    t = w["t"]
    vd = w["txp"] - w["txn"]
    last = first + len(PRBS)
    if delay is None:
        delay = pad_delay(t, vd, bits, first, last)
    t0 = T0 + delay
    lv = levels(t, vd, bits, t0)
    cls = classify(bits, first, last)
    mean = {k: float(np.mean(lv[v])) for k, v in cls.items()}
    runpp = mean["run1"] - mean["run0"]
    iso = mean["iso1"] - mean["iso0"]
    if runpp <= 0 or iso <= 0:
        raise BenchError(f"run {name}: run level {runpp * 1e3:.1f} mV, isolated "
                         f"{iso * 1e3:.1f} mV: not a driven output")
    f = {"delay_ps": delay * 1e12, "run_mvppd": runpp * 1e3, "iso_mvppd": iso * 1e3,
         "deemph_db": 20 * math.log10(iso / runpp)}
    ts, te = t0 + first * UI, t0 + last * UI
    tr = txmeas.transition_times(t, vd, bits[first - 1:last + 1], t0 + (first - 1) * UI, UI)
    f["transition_ps"] = float(np.max(tr)) * 1e12
    f["edges"] = float(tr.size)
    f["ac_cm_mvrms"] = txmeas.ac_common_mode_rms(t, w["txp"], w["txn"], ts, te) * 1e3
    j = txmeas.crossing_jitter(t, vd, ts, te, UI)
    f["jitter_pp_ps"], f["jitter_rms_ps"] = j["pp_s"] * 1e12, j["rms_s"] * 1e12
    if run >= 0:
        worst = 0.0
        for pol, start, ref in ((1, run, mean["run1"]), (0, run + RUN31, mean["run0"])):
            seg = lv[start + 2:start + RUN31 - 1]      # symbols 3 to 30
            span = float(np.max(seg) - np.min(seg))
            worst = max(worst, span)
            f[f"droop{pol}_mv"] = span * 1e3
            f[f"droop{pol}_pct"] = 100 * span / abs(ref)
        f["droop_mv"] = worst * 1e3
        f["droop_pct"] = max(f["droop1_pct"], f["droop0_pct"])
    i_meas = (t >= ts) & (t <= te)
    vbc = max(float(np.max(w[b][i_meas] - w[c][i_meas])) for b, c in VBC_PAIRS)
    f["vbc_max_v"] = vbc
    f["icc_ma"] = lanemeas._window_mean(t, w["i(vdrv)"], ts, te) * 1e3
    return f


def figures(per: dict[str, dict]) -> dict[str, float]:
    off, p7 = per["off"], per["post7"]
    figs = {"swing_mvppd": off["run_mvppd"], "deemph_min_db": off["deemph_db"],
            "deemph_max_db": p7["deemph_db"], "droop_mv": off["droop_mv"],
            "droop_pct": off["droop_pct"],
            "transition_ps": max(off["transition_ps"], p7["transition_ps"]),
            "ac_common_mode_mvrms": max(off["ac_cm_mvrms"], p7["ac_cm_mvrms"]),
            "jitter_pp_ps": off["jitter_pp_ps"], "jitter_rms_ps": off["jitter_rms_ps"],
            "vbc_max_v": max(off["vbc_max_v"], p7["vbc_max_v"]),
            "delay_ps": off["delay_ps"], "icc_ma": off["icc_ma"]}
    for run, f in per.items():
        for k, v in f.items():
            if k != "delay_ps":
                figs[f"{k}_{run}"] = v
    return figs


def simulate(header: str, netlist: str, vdd: float, rundir: Path) -> dict[str, dict]:
    rundir.mkdir(parents=True, exist_ok=True)

    def one(run):
        # each run in its own folder: spicekit.run writes the folder's .spiceinit, which
        # the other process's ngspice may be reading
        where = rundir / run[0]
        out = f"wave_{run[0]}.txt"
        (where / out).unlink(missing_ok=True)
        spicekit.run(deck(header, netlist, vdd, run, out), where, f"nearend_{run[0]}")
        return read_wave(where / out)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNS)) as ex:
        waves = dict(zip((r[0] for r in RUNS), ex.map(one, RUNS)))
    per = {"off": measure(waves["off"], "off", None)}
    per["post7"] = measure(waves["post7"], "post7", per["off"]["delay_ps"] * 1e-12)
    return per


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    spicekit.driver_arguments(ap, "nearend")
    args = ap.parse_args(argv)
    try:
        header, netlist, rundir, vdd = spicekit.driver_inputs("nearend", args.corner,
                                                              args.driver, args.rundir)
        per = simulate(header, netlist, vdd, rundir)
        figs = figures(per)
    except (BenchError, ValueError, spicekit.SpiceError) as e:
        print(f"nearend: {e}", file=sys.stderr)
        return 1
    figs["cpu_s"] = spicekit.child_cpu_s()
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
