"""The model bench: the statistical-eye model on the block runs of one corner.

Block runs (benches/pulse_blocks.py, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
under signoff, or benches/spicekit.py's header and build/cells/ with --corner) give
the per-tap, per-unit far-end pulse responses over the 14 dB channel (channel14)
and the 18 dB trace (channel18), each to the end of its ISI record (pulse_blocks'
rule: the record ends where its tail is under 0.1 % of the cursor). The clock path
of the same corner (carve_windows: benches/dcc.py's duty flow from the bench clocks
at the lane's input duty, then the path at the codes the logic found) gives the four
carve windows, whose deterministic timing error enters the eye as dual-Dirac DJ
(model/jitter.py: DJ is the peak-to-peak of the window openings' errors against a
grid of one mean UI). The model (model/) then:
  * chooses the FFE codes on the 14 dB responses, taps 1 UI apart: the largest
    statistical eye height at BER 1e-12 with 2 mV rms noise and 1 ps rms random
    jitter (model/codes.py); the DJ does not enter the choice (the lane chooses its
    codes before its duty flow runs), every eye printed includes it;
  * gives the statistical eye at those codes: height and width at BER 1e-12,
    assuming 2 mV rms Gaussian noise, 1 ps rms Gaussian random jitter and the
    windows' DJ (an estimate, nothing else is assumed about noise or jitter);
  * the same over the 18 dB trace, codes chosen again on its responses;
  * the eye height and width at BER 1e-12 with the pre and post responses 0.75 and
    0.5 UI from the main one instead of 1 UI, codes chosen again for each, and which
    spacing gives the most height and which the most width;
  * the eye of the lane's own 128 compared PRBS7 bits at the chosen codes, as the
    lane's measure_eye defines it (what the lane compares with its transistors; no
    noise and no jitter);
  * the tap training (train_codes): the far-end partner (model/partner.py, seed 1,
    a budget of 200 requests) decides from the far-end signal of the 14 dB responses
    and drives the real logic's coefficient-update port in Icarus (benches/trainloop.py,
    tb/train_tb.sv); the trained codes are rated on the full search's grid, as
    choose_codes rates a candidate, against the search's best. The trace (request,
    command, pre, post, main, the model's eye at 1e-12 in mV) goes to train_trace.txt
    in the run folder (tools/train_plot.py draws it). The lane (trained_lane_model)
    takes its FFE codes from this training, not from the full search.
Figures (name = value): ffe_pre, ffe_post (the codes), main_cursor_mv (the equalised
pulse at the best phase), eye_height_1e12_mv, eye_width_1ui, and the same without the
DJ eye_height_1e12_no_dj_mv, eye_width_1ui_no_dj; over the 18 dB trace ffe_pre_18db,
ffe_post_18db, eye_height_18db_1e12_mv, eye_width_18db_ui; at 0.75 and 0.5 UI tap
spacing ffe_pre_075ui, ffe_post_075ui, eye_width_075ui, eye_height_075ui_1e12_mv and
the same with 050ui; most_height_spacing_ui and most_width_spacing_ui (the spacing,
1, 0.75 or 0.5 UI, with the largest eye height and width at 1e-12 over 14 dB); the
lane-bits eye bits_eye_height_mv, bits_eye_width_ui, bits_errors; from the clock path
window0_ps .. window3_ps, dj_ps, dcc_code_i, dcc_code_q (the duty codes found); the
ISI records isi_record_ui_14db / _18db (UI after the cursor) and isi_tail_pct_14db /
_18db (their tail against the cursor, %); from the block runs linearity_pct (spread
of the per-unit peaks at 2, 6 and 8 units, against main's), settle_pct, ripple_mv
(the clocks' feed-through at the pads), far_dc_ratio_14db (V_far / V_pads at DC);
block_cpu_s (ngspice of the block runs), clock_cpu_s (ngspice and Icarus of the
clock path) and cpu_s (the whole bench); from the training train_requests (from reset
to done: the partner's count, which must equal the logic's TR_CNT, else the bench
fails), train_loss_pct (the eye height at 1e-12 of the trained codes below the full
search's best, %), train_pre, train_post, train_converged (1: ended by the partner's
stop rule, 0: by its budget), train_eye_height_1e12_mv and train_cpu_s (the partner's
Python, iverilog and vvp). It exits non-zero on any failure (a netlist
without a cell it needs among them, before any run). With
--min-eye-mv N it then also exits 1 printing "model eye below N mVppd" when
eye_height_1e12_mv is under N (the circuit fault's own test: the row model_eye_1e12 is a
stretch row, which gates nothing, so no fault is judged on it).

Measured (signoff sim signoff/quadcarve.toml model --corner C --samples 0 with the
model bench's cell list holding the clock path's cells too, one run a corner at commit
f7d26d6's code: the drawn ffe_driver and pad_esd as their extractions, the other leaves
as schematics; block runs under KLU; estimates at 2 mV rms noise, 1 ps rms random
jitter and the DJ), corner: codes pre/post; eye height at 1e-12 over 14 dB (without the
DJ), width; over 18 dB (codes), width; heights and widths at 0.75 and 0.5 UI spacing;
lane-bits eye; carve windows w0..w3 and DJ (duty codes I/Q); ISI records over 14 and
18 dB (tail ratio); block_cpu_s / clock_cpu_s / cpu_s:
  tt      0/5  154.7 mV (155.3), 0.66 UI; 89.5 mV (0/6), 0.62 UI; 128.0 mV 0.70 UI,
          81.5 mV 0.63 UI; 208.0 mV; 100.2 / 101.0 / 100.3 / 98.5 ps, 1.50 ps (33/33);
          63 UI (0.0998 %), 91 UI (0.0992 %); 51.8 / 70.5 / 134.0 s
  ss_hot  1/5  155.0 mV (155.3), 0.64 UI; 85.8 mV (0/6), 0.60 UI; 136.1 mV 0.68 UI,
          80.9 mV 0.70 UI; 192.9 mV; 99.3 / 101.6 / 101.3 / 97.8 ps, 2.91 ps (47/48);
          62 UI (0.0984 %), 89 UI (0.0986 %); 50.3 / 68.5 / 129.9 s
  ss_cold 0/5  160.8 mV (160.9), 0.67 UI; 93.6 mV (0/6), 0.63 UI; 135.9 mV 0.71 UI,
          83.1 mV 0.63 UI; 216.7 mV; 100.3 / 100.3 / 100.1 / 99.3 ps, 0.74 ps (18/18);
          61 UI (0.0980 %), 88 UI (0.0985 %); 54.7 / 108.6 / 174.9 s
  ff_cold 0/5  149.2 mV (149.6), 0.67 UI; 85.3 mV (0/6), 0.61 UI; 118.0 mV 0.71 UI,
          80.7 mV 0.65 UI; 197.3 mV; 99.7 / 101.0 / 100.2 / 99.0 ps, 1.25 ps (52/52);
          66 UI (0.0993 %), 94 UI (0.09997 %); 76.5 / 83.2 / 172.9 s
(machine shared, load average 13 to 16 on 8 cores). The jitter kernel of the final
code spans one phase step more with DJ, which moves the voltage grid: at tt
(python3 benches/model.py --corner tt --min-eye-mv 40) 154.8 mV, 89.5 mV and 81.47 mV
where the table has 154.7, 89.5 and 81.5, the rest alike; 137.7 CPU s. Tap spacing: 1 UI gives the most
eye height at 1e-12 at every corner (149.2 to 160.8 mV against 118.0 to 136.1 mV at
0.75 UI and 80.7 to 83.1 mV at 0.5 UI); the most width comes at 0.75 UI at tt, ss_cold
and ff_cold (0.70 to 0.71 UI against 0.66 to 0.67 at 1 UI and 0.63 to 0.65 at 0.5 UI),
at 0.5 UI at ss_hot (0.70 UI against 0.68 at 0.75 UI and 0.64 at 1 UI). Before the
record's change and the DJ (signoff sim at tt, same netlists): 154.4 mV, 0.68 UI,
block runs 50.3 CPU s, the bench 55.7 CPU s.
Tap training (signoff sim signoff/quadcarve.toml model --corner C --samples 0, the same
netlists, with this training: the partner, seed 1, through the real logic in Icarus 13),
corner: train_requests (from reset to done, the partner's count = TR_CNT), trained codes
pre/post against the full search's, train_loss_pct; train_cpu_s / cpu_s (the bench) and
the CPU s of the whole signoff sim (user):
  tt      5 requests, 0/5 (search 0/5), 0 %, converged; 0.21 / 116.6 s, 124 s
  ss_hot  6 requests, 1/5 (search 1/5), 0 %, converged; 0.30 / 132.6 s, 138 s
  ss_cold 5 requests, 0/5 (search 0/5), 0 %, converged; 0.20 / 143.7 s, 150 s
  ff_cold 5 requests, 0/5 (search 0/5), 0 %, converged; 0.30 / 114.4 s, 121 s
(at tt and ss_hot the other eye figures, codes and DJ as in the table above, tt with
the 154.8 mV of the note above; ss_cold and ff_cold not compared). The traces (drawn
by tools/train_plot.py from these signoff sim runs, not from a sign-off run): initialise
0/4, post to 5, then at tt, ss_cold and ff_cold a pre step tried and undone by its eye
check; at ss_hot the pre step kept and a post step from 5 to 4 tried and undone.
The training adds about 0.2 to 0.3 CPU s (compile and vvp included) to the bench.

docs/plots/bathtub.png and stateye.png: `python3 benches/model.py --corner tt --plot
docs/plots` (tt, transistor block runs with the extracted driver and pads, codes 0/5,
the clock path's DJ).

lane_model(header, netlist, run_dir, vdd, vcc) is what the lane bench calls: the
same block runs and code choice (no clock path, no DJ), returning an object with
.pre, .post and .eye_height_mv(bits). Nothing is shared between benches or cached:
each call runs its own block runs.
"""
from __future__ import annotations

import argparse
import importlib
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
import clocksrc  # noqa: E402
import dcc  # noqa: E402
import trainloop  # noqa: E402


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
window_dj = _m.window_dj
partner = importlib.import_module("quadcarve_model.partner")

UI = pulse_blocks.UI
SIGMA_V = 2e-3          # noise assumed by every rate: 2 mV rms, Gaussian
SIGMA_T = 1e-12         # random jitter assumed: 1 ps rms, Gaussian
BER = 1e-12
EYE_GRID = {"dphase": 1e-12, "dv": 0.2e-3, "half_span_ui": 0.75}
SPACINGS = {"1ui": 1.0, "075ui": 0.75, "050ui": 0.5}
# the lane's compared bits: serial bits 32 .. 159 of PRBS7 from its start
# (benches/lane.py: S_FIRST = 32, N_COMPARE = 128)
LANE_FIRST, LANE_BITS = 32, 128
# leaf cells by hand (--corner): the block runs' and the clock path's (benches/dcc.py)
CELLS = list(dict.fromkeys(list(pulse_blocks.CELLS) + list(dcc.CELLS)))


def missing_cells(netlist: str, cells) -> list[str]:
    """The cells of `cells` that have no `.subckt NAME` line in the netlist text (case
    as ngspice reads it: none), in the order given."""
    import re
    have = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", netlist,
                                                    flags=re.IGNORECASE | re.MULTILINE)}
    return [c for c in cells if c.lower() not in have]


def responses(blocks: pulse_blocks.Blocks, channel: str) -> TapResponses:
    return TapResponses(t=blocks.t[channel], g=blocks.far[channel], ui=UI)


def stat_eye(resp: TapResponses, pre: int, post: int, spacing: float = 1.0, dj: float = 0.0,
             **kw):
    h = effective_pulse(resp, pre, post, spacing)
    return h, statistical_eye(resp.t, h, resp.ui, SIGMA_V, SIGMA_T, BER, dj=dj, **EYE_GRID,
                              **kw)


def carve_windows(header: str, netlist: str, run_dir: Path, vdd: float, vcc: float,
                  corner: str, seed: int, temp_c: float) -> dict:
    """The four carve windows (s) of this corner's clock path, as the lane has them:
    benches/dcc.py's duty flow (find_codes: the corrector path from the bench clocks at
    the lane's input duty, clocksrc.lane_duty, the detector and the logic's loop in
    Icarus), then the path at the codes found (dcc.run_path, as the duty bench's
    'after' run), whose carve clock pins give w0..w3 (benches/dccmeas.py windows).
    Returns windows (s), code_i, code_q, duty_in and cpu_s (ngspice and Icarus)."""
    duty_in = clocksrc.lane_duty(corner)
    run_dir = Path(run_dir)
    cpu0 = pulse_blocks.cpu_seconds_children()
    codes = dcc.find_codes(header, netlist, run_dir, vdd, vcc, duty_in, seed=seed,
                           temp_c=temp_c)
    ci, cq = int(codes["code_i"]), int(codes["code_q"])
    after = dcc.run_path(header, netlist, vdd, vcc, duty_in, [(ci, cq)], run_dir, "after")[0]
    cpu = pulse_blocks.cpu_seconds_children() - cpu0
    return {"windows": [after[f"window{k}_ps"] * 1e-12 for k in range(4)],
            "code_i": ci, "code_q": cq, "duty_in": duty_in, "cpu_s": cpu}


def best_spacing(values: dict) -> float:
    """The tap spacing (UI) whose figure is the largest, of {spacing (UI): figure}; on
    a tie (equal figures) the one listed first wins. Raises on an empty mapping, a
    spacing that is not a positive number or a figure that is not finite."""
    if not isinstance(values, dict) or not values:
        raise ValueError("no tap spacing to compare")
    best = None
    for s, v in values.items():
        if isinstance(s, bool) or not isinstance(s, (int, float)) or not s > 0:
            raise ValueError(f"a tap spacing must be a positive number of UI, not {s!r}")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v):
            raise ValueError(f"the figure at {s} UI spacing is not a finite number: {v!r}")
        if best is None or v > best[1]:
            best = (float(s), float(v))
    return best[0]


class LaneModel:
    """The model at the codes it chose on the 14 dB responses of one corner.

    A plain class (no dataclass): the lane loads this file by path without
    registering it as a module, which a dataclass's annotations would need."""

    def __init__(self, pre: int, post: int, resp, blocks, search=None, training=None,
                 codes_from: str = "search"):
        self.pre, self.post, self.resp, self.blocks = int(pre), int(post), resp, blocks
        self.search = search            # choose_codes' result (the full search)
        self.training = training        # train_codes' result, when the codes are trained
        self.codes_from = codes_from    # "search" or "training"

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
    return LaneModel(pre=best["pre"], post=best["post"], resp=resp, blocks=blocks,
                     search=best)


# the tap training: the partner's noise seed and its request budget (the
# specification's limit on train_requests)
TRAIN_SEED = 1
TRAIN_MAX_REQUESTS = 200


def train_codes(resp: TapResponses, best_height: float, run_dir: Path,
                seed: int = TRAIN_SEED) -> dict:
    """The far-end partner (model/partner.py) trains the taps of the real logic in
    Icarus (benches/trainloop.py) on the far-end signal of these responses; writes
    run_dir/train_trace.txt. Returns requests, pre, post, height (V, the model's eye at
    1e-12 at the trained codes, choose_codes' rating), loss_pct (against best_height),
    converged, cpu_s (the partner's Python and vvp) and the Training. The partner's count
    of requests and the logic's TR_CNT must agree."""
    run_dir = Path(run_dir)
    cpu0 = cpu_self() + pulse_blocks.cpu_seconds_children()
    with trainloop.LogicTransmitter(run_dir / "train") as tx:
        run = partner.train(resp, tx, seed=seed, max_requests=TRAIN_MAX_REQUESTS)
    if run.requests != tx.tr_cnt:
        raise ValueError(f"the partner sent {run.requests} requests, the logic counted "
                         f"{tx.tr_cnt} (TR_CNT)")
    if (run.pre, run.post) != tx.codes():
        raise ValueError(f"the partner ended at {run.pre}/{run.post}, the logic drives "
                         f"{tx.codes()}")
    write_trace(run, run_dir / "train_trace.txt")
    return {"requests": run.requests, "pre": run.pre, "post": run.post,
            "height": run.height, "loss_pct": partner.train_loss_pct(run.height, best_height),
            "converged": run.converged, "training": run,
            "cpu_s": cpu_self() + pulse_blocks.cpu_seconds_children() - cpu0}


TRACE_HEADER = ("# generated by benches/model.py (train_codes): the tap training through "
                "the real logic, one line a request\n"
                "# request cmd pre post main eye_height_1e12_mv\n")


def write_trace(run, path: Path) -> None:
    """The training's trace: request number, command, the codes after the answer (pre,
    post, main = 16 - pre - post) and the model's eye height (mV) at 1e-12 there."""
    lines = [TRACE_HEADER]
    for s in run.trace:
        h = 1e3 * s.height
        if not np.isfinite(h):
            raise ValueError(f"request {s.request}: the eye height is not finite ({h!r})")
        lines.append(f"{s.request} {s.cmd} {s.pre} {s.post} {16 - s.pre - s.post} {h:.4f}\n")
    Path(path).write_text("".join(lines))


def trained_lane_model(header: str, netlist: str, run_dir: Path, vdd: float,
                       vcc: float) -> LaneModel:
    """lane_model, then the tap training through the real logic (train_codes): the
    returned model holds the trained codes (codes_from "training"); its search and
    training keep the full search's result and the training's."""
    lm = lane_model(header, netlist, run_dir, vdd, vcc)
    tr = train_codes(lm.resp, lm.search["height"], run_dir)
    return LaneModel(pre=tr["pre"], post=tr["post"], resp=lm.resp, blocks=lm.blocks,
                     search=lm.search, training=tr, codes_from="training")


def cpu_self() -> float:
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def plots(resp: TapResponses, pre: int, post: int, corner: str, out_dir: Path,
          dj: float) -> None:
    """docs/plots/bathtub.png and stateye.png from the 14 dB responses at the codes,
    with the carve windows' dual-Dirac DJ `dj` (s)."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    h, e = stat_eye(resp, pre, post, dj=dj, keep_pdf=True)
    caption = (f"model (benches/model.py --corner {corner} --plot), {corner}: transistor block runs "
               f"(driver and pads extracted), 14 dB channel, pre {pre} post {post}\n"
               f"estimate at 2 mV rms noise, 1 ps rms random jitter and {dj * 1e12:.2f} ps "
               f"dual-Dirac DJ of the carve windows (the corner's clock path)")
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
    fig.tight_layout(rect=(0, 0.07, 1, 1))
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
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(out_dir / "stateye.png", format="png")


def eye_check(height_mv: float, min_mv: float, corner: str) -> tuple[bool, str]:
    """(passes, message) of --min-eye-mv: the eye at 1e-12 (mVppd) against min_mv. A
    figure that is not a number fails."""
    if isinstance(min_mv, bool) or not isinstance(min_mv, (int, float)) or \
            not (np.isfinite(min_mv) and min_mv > 0):
        raise ValueError(f"the eye's minimum must be a positive number of mV, not {min_mv!r}")
    h = float(height_mv)
    if h >= min_mv:
        return True, (f"model eye at least {min_mv:g} mVppd: eye_height_1e12_mv = {h:.4g} "
                      f"at {corner}")
    return False, f"model eye below {min_mv:g} mVppd: eye_height_1e12_mv = {h:.4g} at {corner}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner (tt, ss_hot, ...)")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder of the leaf netlists with --corner (default build/cells)")
    ap.add_argument("--dir", help="run folder with --corner (default build/work/model/CORNER)")
    ap.add_argument("--plot", help="write bathtub.png and stateye.png into this folder")
    ap.add_argument("--min-eye-mv", type=float,
                    help="after the figures, exit 1 printing 'model eye below N mVppd' when "
                    "eye_height_1e12_mv is under N (the circuit fault's own test)")
    args = ap.parse_args(argv)
    if args.min_eye_mv is not None and not (np.isfinite(args.min_eye_mv) and args.min_eye_mv > 0):
        ap.error(f"--min-eye-mv must be a positive number of mV, not {args.min_eye_mv!r}")

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        # a mismatch sample's seed; the corner runs have none (empty), and the duty
        # loop's noise model then takes the fixed seed 1, as benches/lane.py does
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        corner = os.environ["SIGNOFF_CORNER"]
    elif args.corner:
        corner = args.corner
        header = spicekit.header(corner)
        parts = []
        for c in CELLS:
            try:
                p = spicekit.leaf_netlist(c, Path(args.cells))
            except spicekit.SpiceError as e:
                raise SystemExit(f"model: {e}")
            parts.append(p.read_text())
        netlist = "\n".join(parts)
        run_dir = (Path(args.dir) if args.dir else ROOT / "build" / "work" / "model" / corner)
        run_dir = run_dir.resolve()
        c = spicekit.corner(corner)
        vdd, vcc, temp, seed = float(c["vdd"]), float(c["vcc"]), float(c["temp"]), 1
    else:
        ap.error("give --corner, or run under signoff")

    missing = missing_cells(netlist, CELLS)
    if missing:
        raise ValueError(f"the netlist holds no {', '.join(missing)}: the model bench needs "
                         f"the cells {', '.join(CELLS)} (the block runs' and the clock "
                         f"path's; under signoff, the model bench's cell list)")
    lm = lane_model(header, netlist, run_dir, vdd, vcc)
    b = lm.blocks
    win = carve_windows(header, netlist, run_dir / "clock", vdd, vcc, corner, seed, temp)
    jit = window_dj(win["windows"], UI)
    dj = jit["dj"]
    out = {"ffe_pre": lm.pre, "ffe_post": lm.post}
    h, e14 = stat_eye(lm.resp, lm.pre, lm.post, dj=dj)
    t_pk = float(lm.resp.t[int(np.argmax(h))])
    out["main_cursor_mv"] = 1e3 * float(np.interp(t_pk + e14.phase_best, lm.resp.t, h))
    out["eye_height_1e12_mv"] = 1e3 * e14.height
    out["eye_width_1ui"] = e14.width_ui
    _, e14_rj = stat_eye(lm.resp, lm.pre, lm.post)
    out["eye_height_1e12_no_dj_mv"] = 1e3 * e14_rj.height
    out["eye_width_1ui_no_dj"] = e14_rj.width_ui
    r18 = responses(b, "ch18")
    c18 = choose_codes(r18, 1.0, SIGMA_V, SIGMA_T, BER)
    _, e18 = stat_eye(r18, c18["pre"], c18["post"], dj=dj)
    out["ffe_pre_18db"], out["ffe_post_18db"] = c18["pre"], c18["post"]
    out["eye_height_18db_1e12_mv"] = 1e3 * e18.height
    out["eye_width_18db_ui"] = e18.width_ui
    heights, widths = {1.0: e14.height}, {1.0: e14.width_ui}
    for key, s in SPACINGS.items():
        if s == 1.0:
            continue
        cs = choose_codes(lm.resp, s, SIGMA_V, SIGMA_T, BER)
        _, es = stat_eye(lm.resp, cs["pre"], cs["post"], s, dj=dj)
        out[f"ffe_pre_{key}"], out[f"ffe_post_{key}"] = cs["pre"], cs["post"]
        out[f"eye_width_{key}"] = es.width_ui
        out[f"eye_height_{key}_1e12_mv"] = 1e3 * es.height
        heights[s], widths[s] = es.height, es.width_ui
    out["most_height_spacing_ui"] = best_spacing(heights)
    out["most_width_spacing_ui"] = best_spacing(widths)
    bits = lanemeas.prbs7(LANE_FIRST + LANE_BITS)[LANE_FIRST:]
    be = lm.eye(bits)
    out["bits_eye_height_mv"] = be["eye_height_mv"]
    out["bits_eye_width_ui"] = be["eye_width_ui"]
    out["bits_errors"] = be["errors"]
    for k in range(4):
        out[f"window{k}_ps"] = 1e12 * win["windows"][k]
    out["dj_ps"] = 1e12 * dj
    out["dcc_code_i"], out["dcc_code_q"] = win["code_i"], win["code_q"]
    for ch, tag in (("ch14", "14db"), ("ch18", "18db")):
        out[f"isi_record_ui_{tag}"] = b.record_ui[ch]
        out[f"isi_tail_pct_{tag}"] = 100 * b.tail_ratio[ch]
    out["linearity_pct"] = b.linearity_pct
    out["settle_pct"] = b.settle_pct
    out["ripple_mv"] = b.ripple_mv
    out["far_dc_ratio_14db"] = b.ratio_dc["ch14"]
    out["block_cpu_s"] = b.cpu_s
    out["clock_cpu_s"] = win["cpu_s"]
    tr = train_codes(lm.resp, lm.search["height"], run_dir)
    out["train_requests"] = tr["requests"]
    out["train_loss_pct"] = tr["loss_pct"]
    out["train_pre"], out["train_post"] = tr["pre"], tr["post"]
    out["train_converged"] = int(tr["converged"])
    out["train_eye_height_1e12_mv"] = 1e3 * tr["height"]
    out["train_cpu_s"] = tr["cpu_s"]
    if args.plot:
        plots(lm.resp, lm.pre, lm.post, corner, Path(args.plot), dj)
    out["cpu_s"] = cpu_self() + pulse_blocks.cpu_seconds_children()
    for k, v in out.items():
        if isinstance(v, (int, np.integer)):
            print(f"{k} = {int(v)}")
        else:
            if not np.isfinite(v):
                raise ValueError(f"{k} is not a finite number: {v!r}")
            print(f"{k} = {v:.4g}")
    if args.min_eye_mv is not None:
        ok, msg = eye_check(out["eye_height_1e12_mv"], args.min_eye_mv, corner)
        print(msg)
        if not ok:
            return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
