#!/usr/bin/env python3
"""cml_div2 transient bench: the 2.5 GHz I clock divided by two, from two start states.

Input: 2.5 GHz at L2 from 50 ohm sources, 25 ps 10-90 % edges, 50 % duty. Load on
op/on: the clock inputs of four cml_ser2 (16 clock inputs; data held at L1), one
cml_latch clock pair standing for the input of cml2cmos, and 30 fF of wire per
side. Two runs: "op" starts from the operating point; "forced" starts with both
latches set by .ic to the opposite of the state the first run started from.

Prints, for each run: divided (1 when every output period measured is two input
periods within 2 %), output frequency, single-ended swing, high and low (L2, read
300 ps after each output crossing) and the peaks, duty cycle, the delay from the
rising input crossing to the output crossings, and the first output crossing. And, per
run, the inner junction (VBIC's vbc, bi to ci) of every HBT of the divider (its two
cml_latch and its cml_buf), saved in the transient and judged from T0 on per cell and
device group against the limit of the corner (benches/cmlbench.py, INNER_GROUPS,
INNER_LIMIT; an HBT in no group fails the run): RUN_vbci_CELL_GROUP_max_v, _limit_v,
_margin_v (negative: over), _at_ns, the device (`RUN_vbci_CELL_GROUP_device: PATH`),
RUN_vbci_margin_min_v, RUN_inner_vbc_ok; cpu_s of both runs.
Usage: cml_div2_tran.py [--corner tt] [--rundir DIR]
"""
from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
import cmlbench  # noqa: E402
from cmlbench import VBE_FOLLOWER, RAMP, BIAS  # noqa: E402

TIN = 400e-12           # 2.5 GHz input
NIN = 28                # input periods simulated
T0 = 8 * TIN            # measurements start here (the start-up is left out)
NOUT = 8                # output periods measured


def deck(corner: str, ic: str) -> tuple[str, dict, list]:
    vcc = spicekit.corner(corner)["vcc"]
    hi = vcc - VBE_FOLLOWER[corner]
    lo = hi - 0.3
    td = 200e-12 - RAMP / 2          # ip crosses upward at 200 ps + k * TIN
    pw = TIN / 2 - RAMP
    tstop = NIN * TIN
    cells = spicekit.ROOT / "build" / "cells"
    lines = [
        f"* cml_div2_tran: cml_div2 at 2.5 GHz into four cml_ser2 clocks, corner {corner}",
        spicekit.header(corner),
        f".include {cells / 'cml_latch.spice'}",
        f".include {cells / 'cml_mux2.spice'}",
        f".include {cells / 'cml_buf.spice'}",
        f".include {spicekit.ROOT / 'spice' / 'cml_ser2.spice'}",
        f".include {spicekit.ROOT / 'spice' / 'cml_div2.spice'}",
        "vcc vcc 0 {vcc}",
        "vmd vcc vccd 0",
        "vdl dlo 0 {vcc-0.3}",
        BIAS,
        f"vip ips 0 pulse({lo:.4f} {hi:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {TIN:.4e})",
        f"vin ins 0 pulse({hi:.4f} {lo:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {TIN:.4e})",
        "rip ips ip 50",
        "rin ins in 50",
        "x1 ip in op on vb vccd 0 cml_div2",
        "xwp op 0 cparasitic C=30f",
        "xwn on 0 cparasitic C=30f",
        "xc2c vcc dlo op on c2cp c2cn vb vcc 0 cml_latch",
    ]
    for k in range(4):
        lines.append(f"xs{k} vcc dlo dlo vcc op on s{k}p s{k}n vb vcc 0 cml_ser2")
    if ic:
        lines.append(ic)
    devs = cmlbench.inner_for_deck([cells / f"{c}.spice" for c in ("cml_latch", "cml_mux2", "cml_buf")]
                                   + [spicekit.ROOT / "spice" / f"{c}.spice" for c in ("cml_ser2", "cml_div2")],
                                   [ln for ln in lines if ln.startswith("x1 ")],
                                   keep={"cml_latch", "cml_buf"})
    saves, wr, chunks = cmlbench.inner_wrdata(devs)
    lines += saves
    ctl = [
        ".control",
        "set num_threads=1",
        f"tran 0.5p {tstop:.4e} 0 1p",
        *wr,
        "let vi = v(ip) - v(in)",
        "let vo = v(op) - v(on)",
        "let m0 = v(x1.mp)[0] - v(x1.mn)[0]",
        "let s0 = v(x1.sp)[0] - v(x1.sn)[0]",
        "print m0 s0",
        f"meas tran o_high max v(op) from={T0:.4e} to={tstop:.4e}",
        f"meas tran o_low min v(op) from={T0:.4e} to={tstop:.4e}",
        f"meas tran idiv avg i(vmd) from={T0:.4e} to={tstop:.4e}",
        "meas tran tfirst when vo=0 cross=1",
        "print o_high o_low idiv tfirst",
    ]
    for k in range(1, 2 * NOUT + 4):
        ctl.append(f"meas tran ti{k} when vi=0 rise={k} td={T0 - TIN:.4e}")
    for k in range(1, NOUT + 2):
        ctl += [f"meas tran tr{k} when vo=0 rise={k} td={T0:.4e}",
                f"meas tran tf{k} when vo=0 fall={k} td={T0:.4e}"]
    for k in range(1, NOUT + 1):     # settled levels, 300 ps after each output crossing
        ctl += [f"let tsh{k} = tr{k} + 300e-12", f"let tsl{k} = tf{k} + 300e-12",
                f"meas tran oh{k} find v(op) at=$&tsh{k}",
                f"meas tran ol{k} find v(op) at=$&tsl{k}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", devs, chunks


def analyse(f: dict[str, float]) -> dict[str, float]:
    ti = spicekit.need(f, *[f"ti{k}" for k in range(1, 2 * NOUT + 4)])
    tr = spicekit.need(f, *[f"tr{k}" for k in range(1, NOUT + 2)])
    tf = spicekit.need(f, *[f"tf{k}" for k in range(1, NOUT + 2)])
    spicekit.need(f, "o_high", "o_low", "idiv", "m0", "s0", "tfirst")
    oh = spicekit.need(f, *[f"oh{k}" for k in range(1, NOUT + 1)])
    ol = spicekit.need(f, *[f"ol{k}" for k in range(1, NOUT + 1)])
    high, low = sum(oh) / len(oh), sum(ol) / len(ol)
    periods = [b - a for a, b in zip(tr, tr[1:])]
    pmean = sum(periods) / len(periods)
    divided = all(abs(p - 2 * TIN) < 0.02 * 2 * TIN for p in periods)
    # high time: from each rising crossing to the next falling crossing
    highs = [min(t for t in tf if t > r) - r for r in tr[:-1]]

    def delay(t_out: float) -> float:
        return t_out - max(t for t in ti if t < t_out)

    d_r = [delay(t) for t in tr]
    d_f = [delay(t) for t in tf]
    return {
        "divided": int(divided),
        "freq_out_ghz": 1e-9 / pmean,
        "period_out_ps": pmean * 1e12,
        "period_spread_ps": (max(periods) - min(periods)) * 1e12,
        "duty_out_pct": sum(highs) / len(highs) / pmean * 100,
        "delay_rise_ps": sum(d_r) / len(d_r) * 1e12,
        "delay_fall_ps": sum(d_f) / len(d_f) * 1e12,
        "out_high_v": high,
        "out_low_v": low,
        "out_cm_v": (high + low) / 2,
        "swing_mv": (high - low) * 1e3,
        "out_peak_max_v": f["o_high"],
        "out_peak_min_v": f["o_low"],
        "first_edge_ps": f["tfirst"] * 1e12,
        "supply_ma": f["idiv"] * 1e3,
        "start_master_mv": f["m0"] * 1e3,
        "start_slave_mv": f["s0"] * 1e3,
    }


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rundir", default=None, help="run folder (default build/work/cmos/cml_div2/CORNER)")
    args = ap.parse_args()
    corner = args.corner
    vcc = spicekit.corner(corner)["vcc"]
    base = Path(args.rundir) if args.rundir else spicekit.ROOT / "build" / "work" / "cmos" / "cml_div2" / corner
    results = {}
    inner = {}

    def judge(run: str, devs: dict, chunks: list) -> None:
        wi = cmlbench.inner_read(base / run, chunks)
        inner[run] = cmlbench.inner_judge(wi["time"], wi, devs, corner, t_from=T0)

    try:
        text, devs, chunks = deck(corner, "")
        log = spicekit.run(text, base / "op", "cml_div2_tran")
        results["op"] = analyse(spicekit.figures(log))
        judge("op", devs, chunks)
        # the opposite of the state the first run started in (either latch)
        m = -1 if results["op"]["start_master_mv"] > 0 else 1
        s = -1 if results["op"]["start_slave_mv"] > 0 else 1
        hi, lo = vcc, vcc - 0.3
        ic = (f".ic v(x1.mp)={hi if m > 0 else lo:.4f} v(x1.mn)={lo if m > 0 else hi:.4f} "
              f"v(x1.sp)={hi if s > 0 else lo:.4f} v(x1.sn)={lo if s > 0 else hi:.4f}")
        text, devs, chunks = deck(corner, ic)
        log = spicekit.run(text, base / "forced", "cml_div2_tran")
        results["forced"] = analyse(spicekit.figures(log))
        judge("forced", devs, chunks)
    except spicekit.SpiceError as exc:
        print(f"cml_div2_tran: {exc}", file=sys.stderr)
        return 1
    except ValueError as exc:        # no input crossing before an output crossing
        print(f"cml_div2_tran: {exc}", file=sys.stderr)
        return 1
    print(f"vcc = {vcc:.4g}")
    for run, out in results.items():
        for k, v in out.items():
            print(f"{run}_{k} = {v:.4g}")
    print(f"divided = {int(all(r['divided'] for r in results.values()))}")
    for run, j in inner.items():
        for line in cmlbench.inner_lines(j, f"{run}_"):
            print(line)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
