"""The Quad-Carve channel: scikit-rf RLGC model, SPICE export, pulse response.

Every number comes from a parameter set of channel/params.py ("ch14", the
specification's 14 dB channel, or "ch18", the 18 dB trace for the model).

    python3 -m channel.build [--out build/channel] [--names ch14 ch18] \
        [--plot docs/plots/channel_loss.png]

writes <out>/channel14.spice (and channel18.spice when named) and, with --plot,
the loss plot (SDD21 and SDD11 from 10 MHz to 20 GHz of both sets); it prints
`loss_5ghz_db_<name> = ...` for each set it writes and, for the fitted form, the
largest singular value of the export's S from DC to 100 THz and where it is
(`max_singular_<name> = ...`, `max_singular_f_hz_<name> = ...`).

Functions for the model and the benches:
    network(name, f)          mixed-mode 4-port (scikit-rf), ports d_in, d_out, c_in, c_out
    sdd(name, f)              its differential 2-port (100 ohm)
    loss_db(name, f=5e9)      differential insertion loss, -20 log10 |SDD21|, dB
    transfer(name, f, rs, rl, cl)   V_out,diff / V_source,diff for given terminations
    pulse_response(name, ui=100e-12, dt=1e-12, rs=50, rl=50, cl=0, ...)
                              far-end differential pulse response from the S-parameters
    write_spice(name, path)   the export, `.subckt <spice_name> inp inn outp outn`
    vector_fit(name)          the fitted blocks, their errors and the passivity figure
    max_singular(fit, f)      largest singular value of the fitted line's S over f
    tune(name, field)         the r_skin (or trace length) that meets the target loss

SPICE forms (the parameter set's spice_form), each line of the pair referred to
node 0:
- "fit" (the default): the trace in fit_rdc_lumps pieces, each a lossless 50 ohm
  ngspice T line (rel=10) that carries the piece's delay, between blocks that are
  scikit-rf vector fits of the rest: the losses and dispersion with the delay
  taken out, the trace's DC resistance as lumps and, in the first block, the
  connector and pad (split_blocks gives the exact algebra). A fitted block is
  written as a state-space circuit of R, C and controlled sources. Poles that
  scikit-rf's relocation puts above fit_pole_f_max are dropped and the residues
  refitted (they made the line non-passive above 0.8 THz). The fits are accepted
  only when each block follows its data off the fitted grid and the whole line
  follows the model and is passive: the largest singular value of its S at most 1
  from DC to 100 THz (vector_fit, passivity_grid).
- "ladder": an RLGC ladder of symmetric (pi) sections on each line. Each section
  has a series R_dc and L followed by parallel R-L branches whose impedance
  follows the skin term, and a shunt C with series R-C (Debye) branches whose
  admittance follows the wideband Debye permittivity, hence G = omega C tan_delta;
  branches fitted (non-negative least squares) over fit_f_lo .. fit_f_hi, at least
  sections_per_wavelength sections per wavelength at fit_f_hi. Too slow for the
  lane (see docs/failures/channel-ladder-too-slow.md); kept for cross-checks.
The elements are ideal R, L, C, controlled sources and T lines: the channel is a
bench part, not in the IP.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

from channel.params import Channel, ChannelError, get

C_LIGHT = 299_792_458.0


# ---------------------------------------------------------------- per-metre model
def _ds_shape(ch: Channel, f: np.ndarray) -> np.ndarray:
    """Djordjevic-Sarkar frequency shape, log10((10^m2 + jf) / (10^m1 + jf)) / (m2 - m1)."""
    f = np.asarray(f, dtype=float)
    return np.log10((10.0 ** ch.ds_m2 + 1j * f) / (10.0 ** ch.ds_m1 + 1j * f)) / (ch.ds_m2 - ch.ds_m1)


def eps_ratio(ch: Channel, f: np.ndarray) -> np.ndarray:
    """eps(f) / eps'(f_ref): 1 - j tan_delta at f_ref, causal (wideband Debye) elsewhere."""
    fr = _ds_shape(ch, np.array([ch.f_ref]))[0]
    # eps = eps_inf + d_eps * F(f), eps' (f_ref) = 1 (normalised), eps''/eps' = tan_delta
    d_eps = -ch.tan_delta / fr.imag
    eps_inf = 1.0 - d_eps * fr.real
    return eps_inf + d_eps * _ds_shape(ch, f)


def skin_shape(ch: Channel, f: np.ndarray) -> np.ndarray:
    """The skin term's impedance per ohm/m of r_skin:
    sqrt(2 / f_ref) (sqrt(f_onset + j f) - sqrt(f_onset)), which is (1 + j) sqrt(f / f_ref)
    less a constant sqrt(2 f_onset / f_ref) well above f_onset, inductive below it, and has
    a positive real part at every frequency (a passive, causal impedance)."""
    f = np.asarray(f, dtype=float)
    return math.sqrt(2 / ch.f_ref) * (np.sqrt(ch.skin_onset + 1j * f) - math.sqrt(ch.skin_onset))


def lc_per_m(ch: Channel, z0: float) -> tuple[float, float]:
    """External L (H/m) and C at f_ref (F/m) of a line of impedance z0 in eps_eff."""
    v = C_LIGHT / math.sqrt(ch.eps_eff)
    return z0 / v, 1.0 / (z0 * v)


def zy_per_m(ch: Channel, f: np.ndarray, z0: float) -> tuple[np.ndarray, np.ndarray]:
    """Series impedance and shunt admittance per metre of one line of the pair."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    l, c = lc_per_m(ch, z0)
    z = ch.r_dc + ch.r_skin * skin_shape(ch, f) + 1j * w * l
    y = 1j * w * c * eps_ratio(ch, f)
    return z, y


def segments(ch: Channel) -> list[tuple]:
    """The channel from its input: ("line", length_m, z0) and ("shunt", C) items."""
    return [("line", ch.conn_length_m, ch.conn_z0_odd),
            ("shunt", ch.conn_shunt_c),
            ("line", ch.trace_length_m, ch.trace_z0_odd)]


def _gamma_zc(z: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Propagation constant (attenuating branch, Re >= 0) and the impedance z / gamma that
    goes with it, so that the two square roots never fall on different branches."""
    gamma = np.sqrt(z * y)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    return gamma, z / gamma


# ---------------------------------------------------------------- scikit-rf network
def _frequency(f):
    import skrf
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.ndim != 1 or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be positive and finite (use a small f for DC)")
    return skrf.Frequency.from_f(f, unit="Hz")


def single_line(name, f):
    """The 2-port of one line of the pair (scikit-rf, 50 ohm ports)."""
    from skrf.media import DefinedGammaZ0
    ch = get(name)
    freq = _frequency(f)
    out = None
    for item in segments(ch):
        if item[0] == "line":
            _, length, z0 = item
            z, y = zy_per_m(ch, freq.f, z0)
            gamma, zc = _gamma_zc(z, y)
            media = DefinedGammaZ0(frequency=freq, z0_port=50.0, z0=zc, gamma=gamma)
            part = media.line(length, unit="m")
        else:
            media = DefinedGammaZ0(frequency=freq, z0_port=50.0, z0=50.0)
            part = media.shunt_capacitor(item[1])
        out = part if out is None else out ** part
    out.name = f"{ch.spice_name}_line"
    return out


def network(name, f):
    """Mixed-mode 4-port of the channel: ports 0 d_in, 1 d_out, 2 c_in, 3 c_out.

    Built from the single-ended 4-port (0 inp, 1 inn, 2 outp, 3 outn) of the two
    lines of the pair by scikit-rf's se2gmm: differential ports referred to
    100 ohm, common-mode ports to 25 ohm.
    """
    import skrf
    ch = get(name)
    line = single_line(ch, f)
    s2 = line.s
    s4 = np.zeros((len(line.f), 4, 4), dtype=complex)
    for a, b in ((0, 2), (1, 3)):          # inp-outp and inn-outn
        s4[:, a, a] = s2[:, 0, 0]
        s4[:, a, b] = s2[:, 0, 1]
        s4[:, b, a] = s2[:, 1, 0]
        s4[:, b, b] = s2[:, 1, 1]
    net = skrf.Network(frequency=line.frequency, s=s4, z0=50.0, name=ch.spice_name)
    net.se2gmm(p=2)
    return net


def sdd(name, f):
    """The differential 2-port (SDD11, SDD21, ...) of the channel, 100 ohm ports."""
    return network(name, f).subnetwork([0, 1])


def loss_db(name, f: float = 5e9) -> float:
    """Differential insertion loss -20 log10 |SDD21| at f, dB."""
    return float(-20 * np.log10(abs(sdd(name, [f]).s[0, 1, 0])))


def tune(name, field: str = "r_skin", target_db: float | None = None) -> float:
    """The value of `field` (r_skin or trace_length_m) that gives the target loss at 5 GHz."""
    import dataclasses
    ch = get(name)
    target = ch.target_loss_db if target_db is None else target_db
    base = getattr(ch, field)

    def err(x):
        return loss_db(dataclasses.replace(ch, **{field: x})) - target
    return brentq(err, base * 0.3, base * 3.0, xtol=base * 1e-6)


# ---------------------------------------------------------------- pulse response
def pulse_spectrum(f: np.ndarray, ui: float, edge: float, t0: float, amplitude: float):
    """Spectrum of a trapezoid pulse: 0 until t0, linear edges of `edge` (0-100 %),
    `amplitude` for a 50 %-width of ui."""
    return (amplitude * ui * np.sinc(f * ui) * np.sinc(f * edge)
            * np.exp(-2j * np.pi * f * (t0 + (ui + edge) / 2)))


def pulse_points(ui: float, edge: float, t0: float, amplitude: float) -> list[tuple]:
    """The same trapezoid as (time, value) corners, for a PWL source."""
    return [(0.0, 0.0), (t0, 0.0), (t0 + edge, amplitude), (t0 + ui, amplitude),
            (t0 + ui + edge, 0.0)]


def transfer(name, f, rs: float = 50.0, rl: float = 50.0, cl: float = 0.0) -> np.ndarray:
    """V_out,diff / V_source,diff (open-circuit source) for source rs and load rl || cl per
    side, from the channel's differential S-parameters."""
    net = sdd(name, f)
    abcd = net.a                              # differential V and I, 100 ohm ports
    w = 2 * np.pi * net.f
    zs = 2.0 * rs
    zl = 2.0 * rl / (1.0 + 1j * w * (cl / 2.0) * 2.0 * rl)   # 2 rl || cl/2 (two caps in series)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return zl / (a * zl + b + c * zs * zl + d * zs)


def pulse_response(name="ch14", ui: float = 100e-12, dt: float = 1e-12, rs: float = 50.0,
                   rl: float = 50.0, cl: float = 0.0, edge_10_90: float = 25e-12,
                   t0: float = 100e-12, amplitude: float = 1.0, span: float = 32.768e-9):
    """Far-end differential pulse response of the channel, from its S-parameters.

    Source: a differential open-circuit trapezoid pulse of `amplitude` volts (each
    side +-amplitude/2) with linear edges, 10-90 % time edge_10_90, 50 %-width ui,
    starting at t0, through rs per side; load rl per side with cl per side to ground.
    The response is the inverse FFT of transfer() times the pulse's spectrum over
    `span` seconds sampled at dt (span rounded up to a power of two of samples).
    Returns (t, v) in s and V.
    """
    for label, v in (("ui", ui), ("dt", dt), ("rs", rs), ("rl", rl), ("span", span)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{label} must be positive, not {v!r}")
    if not (math.isfinite(cl) and cl >= 0 and math.isfinite(edge_10_90) and edge_10_90 >= 0
            and math.isfinite(t0) and t0 >= 0):
        raise ValueError("cl, edge_10_90 and t0 must be finite and not negative")
    if dt > ui / 4:
        raise ValueError(f"dt {dt} is too coarse for a UI of {ui}")
    n = 1 << max(8, math.ceil(math.log2(span / dt)))
    f = np.fft.rfftfreq(n, dt)
    f_eval = f.copy()
    f_eval[0] = min(1e3, f[1] / 100)          # the line's DC limit, taken at 1 kHz
    edge = edge_10_90 / 0.8
    h = transfer(name, f_eval, rs, rl, cl)
    h[0] = h[0].real
    spec = h * pulse_spectrum(f, ui, edge, t0, amplitude)
    v = np.fft.irfft(spec / dt, n)
    t = np.arange(n) * dt
    return t, v


# ---------------------------------------------------------------- ladder fit
def _poles(ch: Channel, count: int, margin: float) -> np.ndarray:
    """Branch corner frequencies (rad/s), evenly in log f from fit_f_lo/margin to fit_f_hi*margin."""
    lo, hi = ch.fit_f_lo / margin, ch.fit_f_hi * margin
    return 2 * np.pi * np.logspace(math.log10(lo), math.log10(hi), count)


def _fit_grid(ch: Channel) -> np.ndarray:
    return np.logspace(math.log10(ch.fit_f_lo), math.log10(ch.fit_f_hi), 200)


def skin_fit(ch: Channel) -> tuple[np.ndarray, np.ndarray]:
    """Poles w_k and weights b_k with sum b_k (j w/w_k) / (1 + j w/w_k) ~ (1+j) sqrt(f/f_ref)."""
    f = _fit_grid(ch)
    w = 2 * np.pi * f
    wk = _poles(ch, ch.skin_branches, ch.skin_pole_margin)
    basis = (1j * w[:, None] / wk) / (1 + 1j * w[:, None] / wk)
    target = skin_shape(ch, f)
    weight = 1 / np.abs(target)
    a = np.vstack([(basis.real * weight[:, None]), (basis.imag * weight[:, None])])
    b = np.concatenate([target.real * weight, target.imag * weight])
    coef, _ = nnls(a, b)
    return wk, coef


def debye_fit(ch: Channel) -> tuple[float, np.ndarray, np.ndarray]:
    """a_inf, poles w_k, weights a_k with a_inf + sum a_k / (1 + j w/w_k) ~ eps(f)/eps'(f_ref).

    The imaginary part (the loss) is weighted by 1/tan_delta so that G is fitted as
    closely, relatively, as C.
    """
    f = _fit_grid(ch)
    w = 2 * np.pi * f
    wk = _poles(ch, ch.debye_branches, ch.debye_pole_margin)
    basis = np.hstack([np.ones((len(f), 1)), 1 / (1 + 1j * w[:, None] / wk)])
    target = eps_ratio(ch, f)
    wr = 1 / np.abs(target)
    wi = wr / ch.tan_delta
    a = np.vstack([basis.real * wr[:, None], basis.imag * wi[:, None]])
    b = np.concatenate([target.real * wr, target.imag * wi])
    coef, _ = nnls(a, b)
    return float(coef[0]), wk, coef[1:]


def fit_errors(name) -> dict[str, float]:
    """Largest relative errors of the fitted branches over the fit band, in %."""
    ch = get(name)
    f = _fit_grid(ch)
    w = 2 * np.pi * f
    wk, bk = skin_fit(ch)
    zs = np.sum(bk * (1j * w[:, None] / wk) / (1 + 1j * w[:, None] / wk), axis=1)
    zt = skin_shape(ch, f)
    a_inf, wk, ak = debye_fit(ch)
    ef = a_inf + np.sum(ak / (1 + 1j * w[:, None] / wk), axis=1)
    et = eps_ratio(ch, f)
    return {"skin_r_err_pct": float(np.max(np.abs(zs.real / zt.real - 1)) * 100),
            "skin_x_err_pct": float(np.max(np.abs(zs.imag / zt.imag - 1)) * 100),
            "eps_re_err_pct": float(np.max(np.abs(ef.real / et.real - 1)) * 100),
            "tan_delta_err_pct": float(np.max(np.abs((ef.imag / ef.real) / (et.imag / et.real) - 1))
                                       * 100)}


def sections(ch: Channel, length: float) -> int:
    delay = length * math.sqrt(ch.eps_eff) / C_LIGHT
    return max(2, math.ceil(ch.sections_per_wavelength * ch.fit_f_hi * delay - 1e-9))


def _g(x: float) -> str:
    return f"{x:.6g}"


def _ladder_text(ch: Channel) -> str:
    """The RLGC ladder form of the channel (see the module's docstring)."""
    wk_s, bk = skin_fit(ch)
    a_inf, wk_d, ak = debye_fit(ch)
    items = segments(ch)
    # sections of every line segment, in order: (dl, z0)
    secs: list[tuple[float, float]] = []
    shunt_at: dict[int, float] = {}           # node index -> extra ideal C
    for item in items:
        if item[0] == "line":
            n = sections(ch, item[1])
            secs += [(item[1] / n, item[2])] * n
        else:
            shunt_at[len(secs)] = shunt_at.get(len(secs), 0.0) + item[1]
    nsec = len(secs)
    # per node: the C at f_ref of the half-sections beside it
    cnode = [0.0] * (nsec + 1)
    for k, (dl, z0) in enumerate(secs):
        _, c = lc_per_m(ch, z0)
        cnode[k] += c * dl / 2
        cnode[k + 1] += c * dl / 2

    lines = [
        f"* {ch.spice_name}: Quad-Carve channel '{ch.name}', RLGC ladder written by channel.build",
        "* (scikit-rf model in channel/build.py, parameters in channel/params.py).",
        f"* {ch.trace_length_m * 100:.2f} cm trace, {ch.trace_z0_odd:g} ohm per line, eps_eff {ch.eps_eff:g},"
        f" tan_delta {ch.tan_delta:g} at {ch.f_ref / 1e9:g} GHz,",
        f"* r_dc {ch.r_dc:g} ohm/m, r_skin {ch.r_skin:g} ohm/m at {ch.f_ref / 1e9:g} GHz;"
        f" connector {ch.conn_length_m * 1e3:g} mm at {ch.conn_z0_odd:g} ohm and"
        f" {ch.conn_shunt_c * 1e15:g} fF.",
        f"* Target: SDD21 -{ch.target_loss_db:g} dB at 5 GHz; model value {loss_db(ch):.3f} dB.",
        "* Mixed-mode use: the two lines of the pair (inp-outp, inn-outn) are referred to node 0.",
        f"* {nsec} pi sections per line ({ch.sections_per_wavelength:g} or more per wavelength at"
        f" {ch.fit_f_hi / 1e9:g} GHz),",
        f"* {ch.skin_branches} skin R-L and {ch.debye_branches} Debye R-C branches per section,"
        f" fitted over {ch.fit_f_lo / 1e6:g} MHz to {ch.fit_f_hi / 1e9:g} GHz.",
        "* Ideal R, L, C: a bench part, not in the IP.",
        f".subckt {ch.spice_name} inp inn outp outn",
    ]
    for side in ("p", "n"):
        node = [f"in{side}"] + [f"{side}{k}" for k in range(1, nsec)] + [f"out{side}"]
        for k, (dl, z0) in enumerate(secs):
            l, _ = lc_per_m(ch, z0)
            a, b = node[k], node[k + 1]
            used = [(w, bj) for w, bj in zip(wk_s, bk) if bj > 0]
            chain = [a] + [f"{side}{k}_{j}" for j in range(len(used) + 1)] + [b]
            lines.append(f"R{side}{k}dc {chain[0]} {chain[1]} {_g(ch.r_dc * dl)}")
            lines.append(f"L{side}{k} {chain[1]} {chain[2]} {_g(l * dl)}")
            for j, (w, bj) in enumerate(used):
                r = bj * ch.r_skin * dl
                x, y = chain[2 + j], chain[3 + j]
                lines.append(f"R{side}{k}s{j} {x} {y} {_g(r)}")
                lines.append(f"L{side}{k}s{j} {x} {y} {_g(r / w)}")
        for k, c in enumerate(cnode):
            nd = node[k]
            lines.append(f"C{side}{k} {nd} 0 {_g(a_inf * c + shunt_at.get(k, 0.0))}")
            for j, (w, aj) in enumerate(zip(wk_d, ak)):
                cj = aj * c
                if cj <= 0:
                    continue
                lines.append(f"R{side}{k}d{j} {nd} {side}{k}d{j} {_g(1 / (w * cj))}")
                lines.append(f"C{side}{k}d{j} {side}{k}d{j} 0 {_g(cj)}")
    lines.append(f".ends {ch.spice_name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- vector fit
# ABCD matrices [f, 2, 2] of the pieces of one line.
def _cascade(*mats: np.ndarray) -> np.ndarray:
    out = mats[0]
    for m in mats[1:]:
        out = np.einsum("fij,fjk->fik", out, m)
    return out


def _abcd_series(f: np.ndarray, r: float) -> np.ndarray:
    a = np.zeros((len(f), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = 1.0
    a[:, 0, 1] = r
    return a


def _abcd_shunt_c(f: np.ndarray, c: float) -> np.ndarray:
    a = np.zeros((len(f), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = 1.0
    a[:, 1, 0] = 2j * np.pi * f * c
    return a


def _abcd_line(ch: Channel, f: np.ndarray, z0: float, length: float, with_rdc: bool = True,
               advance: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """ABCD of a line of the model (its propagation less e^{-j w advance}) and its impedance."""
    z, y = zy_per_m(ch, f, z0)
    if not with_rdc:
        z = z - ch.r_dc
    gamma, zc = _gamma_zc(z, y)
    th = gamma * length - 2j * np.pi * f * advance
    a = np.empty((len(f), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = np.cosh(th)
    a[:, 0, 1] = zc * np.sinh(th)
    a[:, 1, 0] = np.sinh(th) / zc
    return a, zc


def _abcd_tline(f: np.ndarray, tau: float, z0: float = 50.0) -> np.ndarray:
    """ABCD of the lossless T line."""
    wt = 2 * np.pi * f * tau
    a = np.empty((len(f), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = np.cos(wt)
    a[:, 0, 1] = 1j * z0 * np.sin(wt)
    a[:, 1, 0] = 1j * np.sin(wt) / z0
    return a


def fit_delay(ch: Channel) -> float:
    """The T line's delay: the trace's lossless delay at fit_f_max, less the margin."""
    eps_hi = ch.eps_eff * float(eps_ratio(ch, np.array([ch.fit_f_max]))[0].real)
    return ch.trace_length_m * math.sqrt(eps_hi) / C_LIGHT - ch.fit_delay_margin


def split_blocks(name, f) -> dict:
    """The blocks between the T lines of one line, exactly, as ABCD [f, 2, 2].

    The trace is cut into M = fit_rdc_lumps equal pieces. A piece without its DC
    resistance is, exactly, X . T . X_rev, where T is the 50 ohm lossless line of
    delay tau/M and X is half the piece (R_dc left out) with e^{-j w tau/(2M)}
    taken out, followed by an ideal transformer of ratio sqrt(Zc / 50) (Zc the
    trace's impedance without R_dc). Each piece's DC resistance is put back as two
    lumps of R_dc l / (2M) at its ends: with R_dc in it, Zc is infinite at DC and no
    such split exists. The lumps are the only approximation (each reflects
    R_dc l / (200 M) of what reaches it).
    Blocks: near = connector, pad, lump, X; mid = X_rev, two lumps, X (M - 1 times,
    between the T lines); far = X_rev, lump. Returns {"near", "mid", "far", "tau",
    "pieces"} (mid is None when M = 1; tau is the delay of one T line).
    """
    ch = get(name)
    f = np.asarray(f, dtype=float)
    m = ch.fit_rdc_lumps
    tau = fit_delay(ch) / m
    half, zc = _abcd_line(ch, f, ch.trace_z0_odd, ch.trace_length_m / (2 * m), with_rdc=False,
                          advance=tau / 2)
    n = np.sqrt(zc / 50.0)
    k = np.zeros_like(half)
    k[:, 0, 0], k[:, 1, 1] = n, 1 / n
    x = _cascade(half, k)
    x_rev = np.empty_like(x)                  # the reversed 2-port (reciprocal, det 1)
    x_rev[:, 0, 0], x_rev[:, 0, 1] = x[:, 1, 1], x[:, 0, 1]
    x_rev[:, 1, 0], x_rev[:, 1, 1] = x[:, 1, 0], x[:, 0, 0]
    conn, _ = _abcd_line(ch, f, ch.conn_z0_odd, ch.conn_length_m)
    lump = _abcd_series(f, ch.r_dc * ch.trace_length_m / (2 * m))
    return {"near": _cascade(conn, _abcd_shunt_c(f, ch.conn_shunt_c), lump, x),
            "mid": _cascade(x_rev, lump, lump, x) if m > 1 else None,
            "far": _cascade(x_rev, lump), "tau": tau, "pieces": m}


def _a2s(a: np.ndarray) -> np.ndarray:
    from skrf.network import a2s
    return a2s(a, 50.0)


def _s2a(s: np.ndarray) -> np.ndarray:
    from skrf.network import s2a
    return s2a(s, 50.0)


def _fit_grid_vf(ch: Channel) -> np.ndarray:
    f_low = np.logspace(math.log10(ch.fit_f_low), math.log10(ch.fit_df), ch.fit_low_points,
                        endpoint=False)
    return np.concatenate([[0.0], f_low, np.arange(ch.fit_df, ch.fit_f_max + ch.fit_df / 2, ch.fit_df)])


def _fit_block(ch: Channel, f: np.ndarray, s: np.ndarray, label: str) -> dict:
    import logging
    import warnings

    import skrf
    from skrf.vectorFitting import VectorFitting
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50.0)
    vf = VectorFitting(net)
    logging.getLogger("skrf").setLevel(logging.ERROR)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        vf.vector_fit(n_poles_real=ch.fit_poles_real, n_poles_cmplx=ch.fit_poles_cmplx,
                      init_pole_spacing="lin", fit_constant=True, fit_proportional=False,
                      enforce_dc=False)
    poles, residues = np.array(vf.poles), np.array(vf.residues)
    if np.any(poles.real >= 0):
        raise ChannelError(f"{ch.name}: the {label} block's fit has an unstable pole")
    # A pole far below the data does nothing in band and would be a state that never
    # moves in a transient; the fit sometimes leaves one with a negligible residue.
    # Drop it when its share of the DC response is below 1e-5, refuse the fit otherwise.
    slow = np.abs(poles) < 2 * np.pi * ch.fit_f_low / 10
    if np.any(slow):
        share = float(np.abs(np.sum(residues[:, slow] / -poles[slow], axis=1)).max())
        if share > 1e-5:
            raise ChannelError(f"{ch.name}: the {label} block's fit needs a pole far below "
                               f"its data ({share:.1e} of its DC response)")
    # Poles far above the data are held by nothing there: drop them and refit the
    # residues and constants of the poles left, on the same data.
    keep = ~slow & (np.abs(poles) <= 2 * np.pi * ch.fit_pole_f_max)
    if not np.any(keep):
        raise ChannelError(f"{ch.name}: the {label} block's fit has no pole in its band")
    poles = poles[keep]
    residues, constants = refit_residues(f, s, poles)
    return {"poles": poles, "residues": residues, "constants": constants}


def _pole_basis(f: np.ndarray, poles: np.ndarray) -> np.ndarray:
    """Columns [f, n] of a response's real unknowns for the given poles: 1/(s - p) for a
    real pole (a real residue); for a complex pair with residue a + jb,
    a (1/(s - p) + 1/(s - p*)) and b (j/(s - p) - j/(s - p*))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    cols = []
    for p in poles:
        if p.imag == 0:
            cols.append(1 / (s - p.real))
        else:
            a, b = 1 / (s - p), 1 / (s - np.conj(p))
            cols += [a + b, 1j * (a - b)]
    return np.array(cols).T


def refit_residues(f, s, poles) -> tuple[np.ndarray, np.ndarray]:
    """Residues [4, n] and constants [4] of the 2-port data s [f, 2, 2] for fixed poles.

    Linear least squares on the real and imaginary parts, each column scaled to unit
    norm (the poles span six decades), every frequency point weighted alike: the
    absolute error that vector_fit's bounds measure.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s)
    poles = np.asarray(poles)
    if s.shape != (len(f), 2, 2) or not np.all(np.isfinite(s)):
        raise ChannelError("refit_residues needs finite 2-port data on its grid")
    a = np.hstack([np.ones((len(f), 1)), _pole_basis(f, poles)])
    m = np.vstack([a.real, a.imag])
    scale = np.linalg.norm(m, axis=0)
    if np.any(scale == 0):
        raise ChannelError("refit_residues: a pole's column vanishes on the grid")
    residues = np.zeros((4, len(poles)), dtype=complex)
    constants = np.zeros(4)
    for idx in range(4):
        h = s[:, idx // 2, idx % 2]
        x, *_ = np.linalg.lstsq(m / scale, np.concatenate([h.real, h.imag]), rcond=None)
        x = x / scale
        constants[idx] = x[0]
        k = 1
        for j, p in enumerate(poles):
            if p.imag == 0:
                residues[idx, j] = x[k]
                k += 1
            else:
                residues[idx, j] = complex(x[k], x[k + 1])
                k += 2
    return residues, constants


def passivity_grid(name) -> np.ndarray:
    """Frequencies of the passivity check: DC, a log grid from passivity_f_min to
    passivity_f_max and a linear one of fit_df / 8 up to 10 fit_f_max, sorted."""
    ch = get(name)
    decades = math.log10(ch.passivity_f_max / ch.passivity_f_min)
    n = int(math.ceil(decades * ch.passivity_points_per_decade)) + 1
    f_log = np.logspace(math.log10(ch.passivity_f_min), math.log10(ch.passivity_f_max), n)
    f_lin = np.arange(ch.fit_df / 8, 10 * ch.fit_f_max, ch.fit_df / 8)
    return np.unique(np.concatenate([[0.0], f_log, f_lin]))


def max_singular(fit: dict, f) -> tuple[float, float]:
    """The largest singular value of the fitted line's S over f, and where (Hz)."""
    f = np.asarray(f, dtype=float)
    sv = np.linalg.svd(fit_line_s(fit, f), compute_uv=False).max(axis=1)
    if not np.all(np.isfinite(sv)):
        raise ChannelError("the fitted line's S is not finite on the passivity grid")
    i = int(np.argmax(sv))
    return float(sv[i]), float(f[i])


def block_s(block: dict, f) -> np.ndarray:
    """S-parameters [f, 2, 2] of a fitted block (50 ohm)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    out = np.zeros((len(s), 2, 2), dtype=complex)
    for idx in range(4):
        h = np.full(len(s), block["constants"][idx], dtype=complex)
        for p, r in zip(block["poles"], block["residues"][idx]):
            if p.imag == 0:
                h += r.real / (s - p.real)
            else:
                h += r / (s - p) + np.conj(r) / (s - np.conj(p))
        out[:, idx // 2, idx % 2] = h
    return out


def fit_line_s(fit: dict, f) -> np.ndarray:
    """S-parameters [f, 2, 2] of one fitted line: near block, T lines and mid blocks, far block."""
    f = np.asarray(f, dtype=float)
    t = _abcd_tline(f, fit["tau"])
    mats = [_s2a(block_s(fit["near"], f)), t]
    if fit["pieces"] > 1:
        mid = _s2a(block_s(fit["mid"], f))
        mats += [mid, t] * (fit["pieces"] - 1)
    mats.append(_s2a(block_s(fit["far"], f)))
    return _a2s(_cascade(*mats))


def vector_fit(name) -> dict:
    """Vector fits (scikit-rf) of the blocks of one line (see split_blocks).

    Returns {"near", "mid", "far": blocks (mid None for one piece), "tau": delay of
    each T line, "pieces", "errors": {...}}; a block holds
    poles (rad/s, one of each complex pair), residues [4, n] (S11 S12 S21 S22) and
    constants [4]. Each block is scikit-rf's fit with the poles above fit_pole_f_max
    (and the negligible ones far below the data) dropped and the residues and constants
    refitted (_fit_block). Errors: the largest |difference| of the fitted line's
    S-parameters from the scikit-rf model's, DC to fit_f_hi, on a grid offset from the
    fitted one, and the largest singular value of the fitted line's S (max_singular, at
    max_singular_f) on passivity_grid: a log grid to passivity_f_max (100 THz) and a
    fine linear one up to 10 fit_f_max.
    Raises ChannelError when a block's fit misses its data by more than 2e-3, when
    the line's S21 misses the model by more than 5e-3 or S11, S22 by more than 0.05,
    or when the line is not passive (a singular value above 1 anywhere on the grid).
    """
    ch = get(name)
    f = _fit_grid_vf(ch)
    f_eval = f.copy()
    f_eval[0] = 1.0                            # the DC point, taken at 1 Hz
    blocks = split_blocks(ch, f_eval)
    fit: dict = {"tau": blocks["tau"], "pieces": blocks["pieces"]}
    f_off = np.concatenate([[0.0], np.arange(ch.fit_df / 2, ch.fit_f_hi, ch.fit_df)])
    f_off_eval = f_off.copy()
    f_off_eval[0] = 1.0
    exact_blocks = split_blocks(ch, f_off_eval)
    errors = {}
    fit["mid"] = None
    for label in ("near", "mid", "far"):
        if blocks[label] is None:
            continue
        fit[label] = _fit_block(ch, f, _a2s(blocks[label]), label)
        e = float(np.max(np.abs(block_s(fit[label], f_off) - _a2s(exact_blocks[label]))))
        errors[f"{label}_block"] = e
        if e > 2e-3:
            raise ChannelError(f"{ch.name}: the {label} block's fit misses its data by {e:.1e}; "
                               "change fit_poles_* or fit_df")
    model = single_line(ch, f_off_eval).s
    fitted = fit_line_s(fit, f_off)
    d = np.abs(fitted - model)
    errors["s21"] = float(max(d[:, 1, 0].max(), d[:, 0, 1].max()))
    errors["s11_s22"] = float(max(d[:, 0, 0].max(), d[:, 1, 1].max()))
    sv, f_sv = max_singular(fit, passivity_grid(ch))
    errors["max_singular"] = sv
    errors["max_singular_f"] = f_sv
    fit["errors"] = errors
    if errors["s21"] > 5e-3 or errors["s11_s22"] > 0.05:
        raise ChannelError(f"{ch.name}: the fitted line misses the model (S21 by "
                           f"{errors['s21']:.1e}, S11/S22 by {errors['s11_s22']:.1e})")
    if sv > 1.0:
        raise ChannelError(f"{ch.name}: the fitted line is not passive (its largest singular "
                           f"value is {sv:.9f} at {f_sv:.4g} Hz)")
    return fit


def _g9(x: float) -> str:
    return f"{x:.9g}"


def _block_lines(block: dict, sub: str) -> list[str]:
    """A fitted 2-port as a state-space circuit, `.subckt <sub> p1 p2` (see _fit_text)."""
    z0 = 50.0
    ga_v, ga_i, gb = 1 / (2 * math.sqrt(z0)), math.sqrt(z0) / 2, 2 / math.sqrt(z0)
    lines = [f".subckt {sub} p1 p2"]
    poles = block["poles"]
    for i in range(2):
        lines += [f"Vsense{i + 1} p{i + 1} s{i + 1} 0", f"Rport{i + 1} s{i + 1} 0 {_g9(z0)}"]
        for j in range(2):
            idx = 2 * i + j
            d = block["constants"][idx]
            if d != 0:
                lines.append(f"Gd{i + 1}{j + 1} 0 s{i + 1} p{j + 1} 0 {_g9(gb * d * ga_v)}")
                lines.append(f"Fd{i + 1}{j + 1} 0 s{i + 1} Vsense{j + 1} {_g9(gb * d * ga_i)}")
            for k, (p, r) in enumerate(zip(poles, block["residues"][idx])):
                mag = abs(p)
                if p.imag == 0:
                    lines.append(f"Gr{k}_{i + 1}{j + 1} 0 s{i + 1} x{k}_{j + 1} 0 {_g9(gb * r.real / mag)}")
                else:
                    lines.append(f"Gr{k}r_{i + 1}{j + 1} 0 s{i + 1} x{k}r_{j + 1} 0 {_g9(gb * r.real / mag)}")
                    lines.append(f"Gr{k}i_{i + 1}{j + 1} 0 s{i + 1} x{k}i_{j + 1} 0 {_g9(gb * r.imag / mag)}")
    for j in range(2):
        for k, p in enumerate(poles):
            mag, sig, om = abs(p), p.real, p.imag
            if p.imag == 0:
                x = f"x{k}_{j + 1}"
                lines += [f"Cx{k}_{j + 1} {x} 0 {_g9(1 / mag)}",
                          f"Rx{k}_{j + 1} {x} 0 {_g9(mag / -sig)}",
                          f"Gx{k}_{j + 1} 0 {x} p{j + 1} 0 {_g9(ga_v)}",
                          f"Fx{k}_{j + 1} 0 {x} Vsense{j + 1} {_g9(ga_i)}"]
            else:
                xr, xi = f"x{k}r_{j + 1}", f"x{k}i_{j + 1}"
                lines += [f"Cx{k}r_{j + 1} {xr} 0 {_g9(1 / mag)}",
                          f"Rx{k}r_{j + 1} {xr} 0 {_g9(mag / -sig)}",
                          f"Gx{k}r_{j + 1} 0 {xr} p{j + 1} 0 {_g9(2 * ga_v)}",
                          f"Fx{k}r_{j + 1} 0 {xr} Vsense{j + 1} {_g9(2 * ga_i)}",
                          f"Gc{k}r_{j + 1} 0 {xr} {xi} 0 {_g9(om / mag)}",
                          f"Cx{k}i_{j + 1} {xi} 0 {_g9(1 / mag)}",
                          f"Rx{k}i_{j + 1} {xi} 0 {_g9(mag / -sig)}",
                          f"Gc{k}i_{j + 1} 0 {xi} {xr} 0 {_g9(-om / mag)}"]
    lines.append(f".ends {sub}")
    return lines


def _fit_text(ch: Channel, fit: dict | None = None) -> str:
    """The fitted form: per line, near block, T line, far block (see split_blocks).

    A block's port k: a 0 V sense source from the pin to node s<k>, 50 ohm from s<k>
    to 0, and current sources into s<k> that make the reflected wave
    b_k = sum_j S_kj a_j, with a_j = (V_j + 50 I_j) / (2 sqrt 50). Each pole of
    column j is a state y driven by a_j and scaled by |p| so that it is of the order
    of a_j: a capacitor 1/|p| F and a conductance -Re(p)/|p| to 0 (and, for a
    complex pair, the cross-coupling Im(p)/|p| between its two states).
    """
    if fit is None:
        fit = vector_fit(ch)
    e = fit["errors"]
    m = fit["pieces"]
    near, mid, far = (f"{ch.spice_name}_{x}" for x in ("near", "mid", "far"))
    lines = [
        f"* {ch.spice_name}: Quad-Carve channel '{ch.name}', written by channel.build",
        "* (scikit-rf model in channel/build.py, parameters in channel/params.py).",
        f"* {ch.trace_length_m * 100:.2f} cm trace, {ch.trace_z0_odd:g} ohm per line, eps_eff {ch.eps_eff:g},"
        f" tan_delta {ch.tan_delta:g} at {ch.f_ref / 1e9:g} GHz,",
        f"* r_dc {ch.r_dc:g} ohm/m, r_skin {ch.r_skin:g} ohm/m at {ch.f_ref / 1e9:g} GHz;"
        f" connector {ch.conn_length_m * 1e3:g} mm at {ch.conn_z0_odd:g} ohm and"
        f" {ch.conn_shunt_c * 1e15:g} fF.",
        f"* Target: SDD21 -{ch.target_loss_db:g} dB at 5 GHz; model value {loss_db(ch):.3f} dB.",
        "* Mixed-mode use: the two lines of the pair (inp-outp, inn-outn) are referred to node 0.",
        f"* Each line: the trace in {m} pieces, each a lossless 50 ohm T line of"
        f" {fit['tau'] * 1e12:.1f} ps between fitted blocks",
        "* that hold the rest of it (losses and dispersion, with the delay taken out) and its DC",
        "* resistance as lumps; the near block also holds the connector and pad. The blocks are",
        f"* scikit-rf vector fits ({ch.fit_poles_real} real, {ch.fit_poles_cmplx} complex starting"
        f" poles, DC to {ch.fit_f_max / 1e9:g} GHz). Against the model, DC to"
        f" {ch.fit_f_hi / 1e9:g} GHz:",
        f"* S21 within {e['s21']:.1e}, S11 and S22 within {e['s11_s22']:.1e}. Poles above"
        f" {ch.fit_pole_f_max / 1e9:g} GHz dropped, residues refitted.",
        f"* Passive: largest singular value of S {e['max_singular']:.6f} (at"
        f" {e['max_singular_f']:.3g} Hz), DC and {ch.passivity_f_min:g} Hz to"
        f" {ch.passivity_f_max / 1e12:g} THz.",
        "* Ideal R, C, controlled sources and T lines: a bench part, not in the IP.",
    ]
    lines += _block_lines(fit["near"], near) + [""]
    if m > 1:
        lines += _block_lines(fit["mid"], mid) + [""]
    lines += _block_lines(fit["far"], far) + [""]
    lines += [f".subckt {ch.spice_name} inp inn outp outn"]
    for side in ("p", "n"):
        # nodes: in -> near -> t0a =T= t0b -> mid -> t1a =T= t1b ... -> far -> out
        lines.append(f"Xnear{side} in{side} {side}t0a {near}")
        for k in range(m):
            lines.append(f"T{side}{k} {side}t{k}a 0 {side}t{k}b 0 Z0=50 TD={_g9(fit['tau'])} rel=10")
            if k < m - 1:
                lines.append(f"Xmid{side}{k} {side}t{k}b {side}t{k + 1}a {mid}")
        lines.append(f"Xfar{side} {side}t{m - 1}b out{side} {far}")
    lines.append(f".ends {ch.spice_name}")
    return "\n".join(lines) + "\n"


def spice_text(name) -> str:
    """The SPICE subcircuit of the channel in its parameter set's spice_form."""
    ch = get(name)
    return _fit_text(ch) if ch.spice_form == "fit" else _ladder_text(ch)


def write_spice(name, path, with_fit: bool = False):
    """Write the SPICE export of `name` to `path` (a file, or a folder for
    <spice_name>.spice). Returns the path; with with_fit, (path, the vector_fit result,
    None for the ladder)."""
    ch = get(name)
    path = Path(path)
    if path.is_dir() or path.suffix == "":
        path = path / f"{ch.spice_name}.spice"
    fit = vector_fit(ch) if ch.spice_form == "fit" else None
    text = _fit_text(ch, fit) if fit is not None else _ladder_text(ch)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return (path, fit) if with_fit else path


# ---------------------------------------------------------------- plot and command
def plot(path, names=("ch14", "ch18")) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(7, math.log10(20e9), 400)
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    styles = {"ch14": "C0", "ch18": "C3"}
    for nm in names:
        ch = get(nm)
        s = sdd(ch, f).s
        col = styles.get(nm, None)
        ax.semilogx(f, 20 * np.log10(np.abs(s[:, 1, 0])), color=col,
                    label=f"{nm} SDD21 ({loss_db(ch):.1f} dB at 5 GHz)")
        ax.semilogx(f, 20 * np.log10(np.abs(s[:, 0, 0])), color=col, ls="--",
                    label=f"{nm} SDD11")
    ax.axvline(5e9, color="0.6", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("magnitude (dB)")
    ax.set_ylim(-60, 2)
    ax.set_xlim(1e7, 20e9)
    ax.grid(True, which="both", lw=0.3)
    ax.set_title("Quad-Carve channel model: RLGC stripline and edge connector (scikit-rf)",
                 fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m channel.build", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/channel", help="folder for <spice_name>.spice")
    ap.add_argument("--names", nargs="+", default=["ch14"], help="parameter sets to write")
    ap.add_argument("--plot", default=None, help="write the loss plot (PNG) here")
    args = ap.parse_args(argv)
    try:
        for nm in args.names:
            p, fit = write_spice(nm, Path(args.out), with_fit=True)
            print(f"wrote {p}")
            print(f"loss_5ghz_db_{nm} = {loss_db(nm):.4f}")
            if fit is not None:
                print(f"max_singular_{nm} = {fit['errors']['max_singular']:.7f}")
                print(f"max_singular_f_hz_{nm} = {fit['errors']['max_singular_f']:.4g}")
        if args.plot:
            print(f"wrote {plot(args.plot)}")
    except ChannelError as exc:
        print(f"channel.build: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
