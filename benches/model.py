"""The model bench: the statistical-eye model on the block runs of one corner.

Block runs (benches/pulse_blocks.py, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
under signoff, or benches/spicekit.py's header and build/cells/ with --corner) give
the per-tap, per-unit far-end pulse responses over the 14 dB channel (channel14)
and the 18 dB trace (channel18). The model (model/) then:
  * chooses the FFE codes on the 14 dB responses, taps 1 UI apart: the largest
    statistical eye height at BER 1e-12 (model/codes.py);
  * gives the statistical eye at those codes: height and width at BER 1e-12,
    assuming 2 mV rms Gaussian noise and 1 ps rms Gaussian random jitter (an
    estimate, nothing else is assumed about noise or jitter);
  * the same over the 18 dB trace, codes chosen again on its responses;
  * the eye width at BER 1e-12 with the pre and post responses 0.75 and 0.5 UI from
    the main one instead of 1 UI, codes chosen again for each;
  * the eye of the lane's own 128 compared PRBS7 bits at the chosen codes, as the
    lane's measure_eye defines it (what the lane compares with its transistors).
Figures (name = value): ffe_pre, ffe_post (the codes), main_cursor_mv (the equalised
pulse at the best phase), eye_height_1e12_mv, eye_width_1ui; over the 18 dB trace
ffe_pre_18db, ffe_post_18db, eye_height_18db_1e12_mv, eye_width_18db_ui; at 0.75 and
0.5 UI tap spacing ffe_pre_075ui, ffe_post_075ui, eye_width_075ui,
eye_height_075ui_1e12_mv and the same with 050ui; the lane-bits eye
bits_eye_height_mv, bits_eye_width_ui, bits_errors; from the block runs
linearity_pct (spread of the per-unit peaks at 2, 6 and 8 units, against main's),
settle_pct, ripple_mv (the clocks' feed-through at the pads), far_dc_ratio_14db
(V_far / V_pads at DC); block_cpu_s (ngspice) and cpu_s (the whole bench, ngspice
and Python). It exits non-zero on any failure.

Run C (`bash .ci/run` on a clean clone of commit 9320e37, signoff's model bench: the
drawn ffe_driver and pad_esd as their extractions, bias_gen, cml_buf, cml_latch and
carve_mux4 (60.5 ohm loads) as schematics; block runs under KLU; estimates at 2 mV rms
noise and 1 ps rms jitter), corner: codes pre/post, eye height at 1e-12 over 14 dB, over
18 dB (codes), widths at 1 / 0.75 / 0.5 UI spacing, lane-bits eye, the block runs' CPU:
  tt      0/5  157.0 mV, 91.4 mV (0/6), 0.67 / 0.71 / 0.65 UI, 210.1 mV, 51.9 s
  ss_hot  1/5  154.7 mV, 89.5 mV (0/6), 0.66 / 0.71 / 0.72 UI, 192.3 mV, 58.0 s
  ss_cold 0/5  161.4 mV, 95.0 mV (0/6), 0.67 / 0.71 / 0.64 UI, 218.0 mV, 51.6 s
  ff_cold 0/5  151.6 mV, 87.1 mV (0/6), 0.67 / 0.71 / 0.67 UI, 201.2 mV, 44.9 s
The heights at 0.75 and 0.5 UI spacing are 120.2 to 140.3 mV and 79.5 to 82.5 mV; the
bench costs 53 to 67 CPU s. The lane compares the model with its transistor eye
(row model_agreement) at every corner (1.99 to 11.97 % in run C).
docs/plots/bathtub.png and stateye.png: `python3 benches/model.py --corner tt --plot
docs/plots` (tt, transistor block runs with the extracted driver and pads, codes 0/5).

lane_model(header, netlist, run_dir, vdd, vcc) is what the lane bench calls: the
same block runs and code choice, returning an object with .pre, .post and
.eye_height_mv(bits). Nothing is shared between benches or cached: each call runs
its own block runs.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for p in (str(HERE), str(ROOT)):
    if p not in sys.path:
        sys.path.insert(0, p)

import spicekit  # noqa: E402
import lanemeas  # noqa: E402
import pulse_blocks  # noqa: E402


def _package():
    """The model package (ROOT/model), loaded under its own name: this file is also
    called `model` when the lane imports it from benches/."""
    import importlib.util
    name = "quadcarve_model"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(
            name, ROOT / "model" / "__init__.py",
            submodule_search_locations=[str(ROOT / "model")])
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return sys.modules[name]


_m = _package()
TapResponses, effective_pulse = _m.TapResponses, _m.effective_pulse
statistical_eye, bits_eye, choose_codes = _m.statistical_eye, _m.bits_eye, _m.choose_codes

UI = pulse_blocks.UI
SIGMA_V = 2e-3          # noise assumed by every rate: 2 mV rms, Gaussian
SIGMA_T = 1e-12         # random jitter assumed: 1 ps rms, Gaussian
BER = 1e-12
EYE_GRID = {"dphase": 1e-12, "dv": 0.2e-3, "half_span_ui": 0.75}
SPACINGS = {"1ui": 1.0, "075ui": 0.75, "050ui": 0.5}
# the lane's compared bits: serial bits 32 .. 159 of PRBS7 from its start
# (benches/lane.py: S_FIRST = 32, N_COMPARE = 128)
LANE_FIRST, LANE_BITS = 32, 128


def responses(blocks: pulse_blocks.Blocks, channel: str) -> TapResponses:
    return TapResponses(t=blocks.t, g=blocks.far[channel], ui=UI)


def stat_eye(resp: TapResponses, pre: int, post: int, spacing: float = 1.0, **kw):
    h = effective_pulse(resp, pre, post, spacing)
    return h, statistical_eye(resp.t, h, resp.ui, SIGMA_V, SIGMA_T, BER, **EYE_GRID, **kw)


class LaneModel:
    """The model at the codes it chose on the 14 dB responses of one corner.

    A plain class (no dataclass): the lane loads this file by path without
    registering it as a module, which a dataclass's annotations would need."""

    def __init__(self, pre: int, post: int, resp, blocks):
        self.pre, self.post, self.resp, self.blocks = int(pre), int(post), resp, blocks

    def pulse(self) -> np.ndarray:
        return effective_pulse(self.resp, self.pre, self.post)

    def eye_height_mv(self, bits) -> float:
        """The model's eye height (mV) of these bits (the compared bits, in the order
        sent, at least 127) at its codes, as lanemeas.measure_eye defines it."""
        return float(bits_eye(self.resp.t, self.pulse(), self.resp.ui, bits)["eye_height_mv"])

    def eye(self, bits) -> dict:
        return bits_eye(self.resp.t, self.pulse(), self.resp.ui, bits)


def lane_model(header: str, netlist: str, run_dir: Path, vdd: float, vcc: float) -> LaneModel:
    """Block runs in run_dir on this header and netlist, then the codes chosen on the
    model. vdd and vcc are the corner's supplies (the deck takes them from the header's
    parameters; vcc also sets the clock sources' levels)."""
    for name, v in (("vdd", vdd), ("vcc", vcc)):
        if not (isinstance(v, (int, float)) and np.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be a positive voltage, not {v!r}")
    blocks = pulse_blocks.run(header, netlist, float(vcc), Path(run_dir))
    resp = responses(blocks, "ch14")
    best = choose_codes(resp, 1.0, SIGMA_V, SIGMA_T, BER)
    return LaneModel(pre=best["pre"], post=best["post"], resp=resp, blocks=blocks)


def cpu_self() -> float:
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def plots(resp: TapResponses, pre: int, post: int, corner: str, out_dir: Path) -> None:
    """docs/plots/bathtub.png and stateye.png from the 14 dB responses at the codes."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    h, e = stat_eye(resp, pre, post, keep_pdf=True)
    caption = (f"model, {corner}, transistor block runs (driver and pads extracted), 14 dB channel, pre {pre} post {post}; "
               f"2 mV rms noise, 1 ps rms jitter (estimate)")
    out_dir.mkdir(parents=True, exist_ok=True)
    fig = Figure(figsize=(6.0, 3.6), dpi=90)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot()
    ax.semilogy(e.taus / UI, np.clip(e.ber_tau, 1e-18, 1), color="tab:blue")
    ax.axhline(BER, color="0.4", linewidth=0.6, linestyle="--")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling phase from the pulse peak (UI)")
    ax.set_ylabel("bit error rate")
    ax.set_title(f"Bathtub: width {e.width_ui:.2f} UI at 1e-12", fontsize=9)
    fig.text(0.01, 0.01, caption, fontsize=6)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out_dir / "bathtub.png", format="png")

    fig = Figure(figsize=(6.0, 3.8), dpi=90)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot()
    v = e.v_grid
    # density of a 1 and of a 0 (mirrored), log scale
    dens = e.pdf + e.pdf[:, ::-1] if np.allclose(v, -v[::-1], atol=1e-9) else None
    if dens is None:
        vv = np.concatenate([-v[::-1], v])
        d1 = np.concatenate([np.zeros((len(e.taus), len(v))), e.pdf], axis=1)
        d0 = np.concatenate([e.pdf[:, ::-1], np.zeros((len(e.taus), len(v)))], axis=1)
        dens, v = d1 + d0, vv
    img = np.log10(np.clip(dens / 2, 1e-18, None)).T
    im = ax.imshow(img, origin="lower", aspect="auto", cmap="viridis", vmin=-18, vmax=0,
                   extent=(e.taus[0] / UI, e.taus[-1] / UI, v[0] * 1e3, v[-1] * 1e3))
    fig.colorbar(im, ax=ax, label="log10 probability per voltage step")
    inner = np.where(e.height_tau >= 0, e.height_tau / 2 * 1e3, np.nan)
    ax.plot(e.taus / UI, inner, color="w", linewidth=0.8)
    ax.plot(e.taus / UI, -inner, color="w", linewidth=0.8)
    ax.set_xlabel("sampling phase from the pulse peak (UI)")
    ax.set_ylabel("far-end differential voltage (mV)")
    ax.set_title(f"Statistical eye, 1e-12 contour (white): height {e.height * 1e3:.0f} mV",
                 fontsize=9)
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out_dir / "stateye.png", format="png")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner (tt, ss_hot, ...)")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder of the leaf netlists with --corner (default build/cells)")
    ap.add_argument("--dir", help="run folder with --corner (default build/work/model/CORNER)")
    ap.add_argument("--plot", help="write bathtub.png and stateye.png into this folder")
    args = ap.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    elif args.corner:
        corner = args.corner
        header = spicekit.header(corner)
        parts = []
        for c in pulse_blocks.CELLS:
            try:
                p = spicekit.leaf_netlist(c, Path(args.cells))
            except spicekit.SpiceError as e:
                raise SystemExit(f"model: {e}")
            parts.append(p.read_text())
        netlist = "\n".join(parts)
        run_dir = (Path(args.dir) if args.dir else ROOT / "build" / "work" / "model" / corner)
        run_dir = run_dir.resolve()
        c = spicekit.corner(corner)
        vdd, vcc = float(c["vdd"]), float(c["vcc"])
    else:
        ap.error("give --corner, or run under signoff")

    lm = lane_model(header, netlist, run_dir, vdd, vcc)
    b = lm.blocks
    out = {"ffe_pre": lm.pre, "ffe_post": lm.post}
    h, e14 = stat_eye(lm.resp, lm.pre, lm.post)
    t_pk = float(lm.resp.t[int(np.argmax(h))])
    out["main_cursor_mv"] = 1e3 * float(np.interp(t_pk + e14.phase_best, lm.resp.t, h))
    out["eye_height_1e12_mv"] = 1e3 * e14.height
    out["eye_width_1ui"] = e14.width_ui
    r18 = responses(b, "ch18")
    c18 = choose_codes(r18, 1.0, SIGMA_V, SIGMA_T, BER)
    _, e18 = stat_eye(r18, c18["pre"], c18["post"])
    out["ffe_pre_18db"], out["ffe_post_18db"] = c18["pre"], c18["post"]
    out["eye_height_18db_1e12_mv"] = 1e3 * e18.height
    out["eye_width_18db_ui"] = e18.width_ui
    for key, s in SPACINGS.items():
        if s == 1.0:
            continue
        cs = choose_codes(lm.resp, s, SIGMA_V, SIGMA_T, BER)
        _, es = stat_eye(lm.resp, cs["pre"], cs["post"], s)
        out[f"ffe_pre_{key}"], out[f"ffe_post_{key}"] = cs["pre"], cs["post"]
        out[f"eye_width_{key}"] = es.width_ui
        out[f"eye_height_{key}_1e12_mv"] = 1e3 * es.height
    bits = lanemeas.prbs7(LANE_FIRST + LANE_BITS)[LANE_FIRST:]
    be = lm.eye(bits)
    out["bits_eye_height_mv"] = be["eye_height_mv"]
    out["bits_eye_width_ui"] = be["eye_width_ui"]
    out["bits_errors"] = be["errors"]
    out["linearity_pct"] = b.linearity_pct
    out["settle_pct"] = b.settle_pct
    out["ripple_mv"] = b.ripple_mv
    out["far_dc_ratio_14db"] = b.ratio_dc["ch14"]
    out["block_cpu_s"] = b.cpu_s
    if args.plot:
        plots(lm.resp, lm.pre, lm.post, corner, Path(args.plot))
    out["cpu_s"] = b.cpu_s + cpu_self()
    for k, v in out.items():
        if isinstance(v, (int, np.integer)):
            print(f"{k} = {int(v)}")
        else:
            if not np.isfinite(v):
                raise ValueError(f"{k} is not a finite number: {v!r}")
            print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
