"""Parameter sets of the Quad-Carve channels: every number the builder uses.

The specification's channel is 30 cm of FR4-class differential stripline plus
the module's edge connector, 14 dB of differential insertion loss at 5 GHz in
total. A second set, a longer trace of the same board (18 dB at 5 GHz), serves
the statistical-eye model. Both are instances of one frozen dataclass,
`Channel`; nothing in channel/build.py holds a number of its own.

Model (per line of the pair, per metre, e^{j omega t}):

    Z(f) = r_dc + r_skin * sqrt(2 / f_ref) * (sqrt(f_on + j f) - sqrt(f_on)) + j omega L
    Y(f) = j omega C * eps(f) / eps'(f_ref)

L and C give the odd-mode impedance z0_odd and the effective permittivity
eps_eff at f_ref (lossless values: z0 = sqrt(L/C), v = c / sqrt(eps_eff)).
The skin term is r_skin (1 + j) sqrt(f / f_ref) well above f_on = skin_onset: R
rising as sqrt(f) over r_dc, with the internal inductance (the j part) that makes
it causal. Below f_on it fades to a small inductance (the current then fills the
conductor and R is r_dc), so that the model has no sqrt(f) kink at DC for the
vector fit; its real part is positive at every frequency (passive).
eps(f) is a wideband Debye (Djordjevic-Sarkar) permittivity with eps' = eps_eff
and loss tangent tan_delta at f_ref, nearly constant between 10^m1 and 10^m2 Hz;
so G = omega C tan_delta, and the small fall of eps' with frequency that
causality requires comes with it.

The two lines of the pair are taken as uncoupled (even-mode impedance equal to
the odd-mode one, as for a loosely coupled pair): the differential mode, which
is what the transmitter drives and the receiver sees, is exact in this model; the
common mode sees 25 ohm instead of a real pair's somewhat higher value.

Order along the channel, from the transmitter's pads: the edge connector (a short
high-impedance section, the connector's pins), a shunt capacitance (the host
board's pad and via), then the trace to the far end.

The SPICE export (channel/build.py) is a scikit-rf vector fit with the delay
taken out and ngspice T lines ("fit", the default) or an RLGC ladder with skin
and dielectric branches ("ladder"); the settings of both are part of the
parameter set too.
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, fields


class ChannelError(ValueError):
    """A parameter set that is missing, unknown or garbled."""


@dataclass(frozen=True)
class Channel:
    """One channel: trace, connector, dielectric model and SPICE export settings."""

    name: str                  # key of the set ("ch14")
    spice_name: str            # .subckt name and file stem ("channel14")
    target_loss_db: float      # SDD21 loss at 5 GHz that the set is tuned to
    # trace, per line of the pair
    trace_length_m: float
    trace_z0_odd: float        # ohm
    eps_eff: float             # effective permittivity at f_ref
    tan_delta: float           # loss tangent at f_ref
    r_dc: float                # ohm/m
    r_skin: float              # ohm/m at f_ref, the sqrt(f) part of R
    # edge connector, per line
    conn_length_m: float
    conn_z0_odd: float         # ohm
    conn_shunt_c: float        # F, at the connector's host side
    # dielectric model and reference frequency
    f_ref: float = 1e9         # Hz
    ds_m1: float = 6.0         # log10 of the Debye band's lower corner, Hz
    ds_m2: float = 12.0        # log10 of its upper corner, Hz
    # onset of the skin term: above 100 MHz, R is r_dc + r_skin sqrt(f / f_ref) less
    # r_skin sqrt(2 f_on / f_ref) = 1.8 ohm/m, under 1 % of R at 5 GHz; the fit's data
    # start a decade below it
    skin_onset: float = 100e3  # Hz
    # SPICE export: "fit" (per line, lossless T lines between vector-fitted blocks
    # that hold the losses with the delay taken out; about 10 CPU s for a 25 ns transient)
    # or "ladder" (RLGC ladder, 6 CPU minutes for the same; see
    # docs/failures/channel-ladder-too-slow.md)
    spice_form: str = "fit"
    # vector fit: data from DC to fit_f_max on a linear grid of fit_df. At 40 GHz the
    # channel's loss is 76 dB, so nothing above matters; each block spans under
    # 0.3 ns of residual delay, so 40 MHz steps sample its phase finely
    fit_f_max: float = 40e9    # Hz
    fit_df: float = 40e6       # Hz
    # below fit_df, fit_low_points more points from fit_f_low, spaced in log f, and
    # the DC point: they hold the fit to the line's DC resistance and its
    # low-frequency rise (the lane's bias current flows through the channel)
    fit_f_low: float = 10e3    # Hz
    fit_low_points: int = 20
    # starting poles of each block's fit (scikit-rf may turn pairs into real poles as
    # it goes): 12 complex pairs and 2 real poles, with the poles above fit_pole_f_max
    # dropped, fit every block within 5e-4 (any S-parameter, DC to 20 GHz, off the
    # fitted grid; ch14 1.6e-5 near, 1.3e-4 mid, 1.6e-4 far)
    fit_poles_real: int = 2
    fit_poles_cmplx: int = 12
    # scikit-rf's pole relocation puts a few poles far above the data (ch14: real poles
    # at 113 GHz to 1.7 THz with S21 constants up to 3.5), where nothing holds them;
    # with the T lines between the blocks the line was then not passive above 0.8 THz
    # (|S| 1.23 at 794 GHz, 2,700 at 3.2 THz) and its transient into 50 ohm and 180 fF
    # grew (docs/failures/channel-fit-not-passive-above-band.md). Poles above
    # fit_pole_f_max are dropped and the residues and constants refitted (linear least
    # squares, the same data). At 3.75 fit_f_max (ch14 keeps its poles up to 119 GHz
    # and drops those at 252 GHz to 1.7 THz) every block follows its data within 5e-4
    # and the line is passive; at 2.5 fit_f_max the far block's 119 GHz pole goes too
    # (8e-4), at 1.5 fit_f_max the near block misses by 2.5e-3 and the line is not
    # passive at 53 GHz
    fit_pole_f_max: float = 150e9   # Hz
    # passivity: the largest singular value of the exported line's S, on a log grid
    # from passivity_f_min to passivity_f_max (passivity_points_per_decade) and a
    # linear grid of fit_df / 8 up to 10 fit_f_max (the T lines' ripple), must be
    # at most 1
    passivity_f_min: float = 1e3      # Hz
    passivity_f_max: float = 100e12   # Hz
    passivity_points_per_decade: int = 400
    # the T lines' delay is the trace's lossless delay at fit_f_max less this margin,
    # so that what is left for the fits is causal (the dispersive channel arrives
    # later at lower frequencies: ch14's phase delay is 2.10 ns at 1 GHz, 1.99 ns at
    # 40 GHz; the T lines carry 1.93 ns)
    fit_delay_margin: float = 20e-12   # s
    # pieces of the trace, each a T line between fitted blocks that hold its DC
    # resistance as lumps (the only approximation of the fitted form). With 4, the
    # fitted S11 is within 7e-4 of the model up to 100 MHz, where a long run's
    # near-end level settles (1.2e-2 with one piece), and S21 within 5e-4 (1.4e-3);
    # near 1 GHz the lumps' reflections add in phase (1.6e-2 in S11, as with one
    # piece); 6 pieces lose passivity above 40 GHz
    fit_rdc_lumps: int = 4
    # SPICE ladder
    fit_f_lo: float = 100e6    # Hz, band over which the branches follow the model
    fit_f_hi: float = 20e9     # Hz
    skin_branches: int = 5     # parallel R-L branches per section
    debye_branches: int = 5    # series R-C branches per section
    # branch corners span fit_f_lo / margin .. fit_f_hi * margin; the sqrt(f) of the
    # skin term needs branches beyond the band on both sides (3.4 % largest error
    # of R over the band with 4, against 10 % with 2); the Debye terms fit best
    # with 2 (1.4 % in tan_delta, 0.05 % in eps')
    skin_pole_margin: float = 4.0
    debye_pole_margin: float = 2.0
    sections_per_wavelength: float = 10.0   # at fit_f_hi

    def __post_init__(self) -> None:
        validate(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Channel":
        """A set from a plain dict; unknown, missing or mistyped keys raise ChannelError."""
        if not isinstance(d, dict):
            raise ChannelError(f"a channel parameter set is a dict, not {type(d).__name__}")
        names = {f.name for f in fields(cls)}
        required = {f.name for f in fields(cls)
                    if f.default is dataclasses.MISSING}
        unknown = sorted(set(d) - names)
        missing = sorted(required - set(d))
        if unknown:
            raise ChannelError(f"unknown channel parameter(s): {', '.join(unknown)}")
        if missing:
            raise ChannelError(f"missing channel parameter(s): {', '.join(missing)}")
        return cls(**d)

    def as_dict(self) -> dict:
        return dataclasses.asdict(self)


_INT_FIELDS = ("skin_branches", "debye_branches", "fit_poles_real", "fit_poles_cmplx",
               "fit_low_points", "fit_rdc_lumps")
_COUNT_FIELDS = ("passivity_points_per_decade",)
_STR_FIELDS = ("name", "spice_name", "spice_form")


def validate(ch: Channel) -> None:
    """Raise ChannelError unless every field of `ch` is of its type and in range."""
    for f in fields(ch):
        v = getattr(ch, f.name)
        if f.name in _STR_FIELDS:
            if not isinstance(v, str) or not v.isidentifier() or v.lower() == "eq":
                raise ChannelError(f"{f.name} must be an identifier, not {v!r}")
        elif f.name in _INT_FIELDS:
            if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= 40:
                raise ChannelError(f"{f.name} must be an integer from 0 to 40, not {v!r}")
        elif f.name in _COUNT_FIELDS:
            if isinstance(v, bool) or not isinstance(v, int) or not 10 <= v <= 10_000:
                raise ChannelError(f"{f.name} must be an integer from 10 to 10000, not {v!r}")
        else:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ChannelError(f"{f.name} must be a finite number, not {v!r}")
    positive = ("target_loss_db", "trace_length_m", "trace_z0_odd", "r_skin", "conn_length_m",
                "conn_z0_odd", "f_ref", "skin_onset", "fit_f_lo", "fit_f_hi", "sections_per_wavelength")
    for name in ("skin_pole_margin", "debye_pole_margin"):
        if not 1.0 <= getattr(ch, name) <= 100.0:
            raise ChannelError(f"{name} must be from 1 to 100, not {getattr(ch, name)!r}")
    for name in positive:
        if getattr(ch, name) <= 0:
            raise ChannelError(f"{name} must be positive, not {getattr(ch, name)!r}")
    if ch.spice_form not in ("fit", "ladder"):
        raise ChannelError(f"spice_form must be 'fit' or 'ladder', not {ch.spice_form!r}")
    if (ch.skin_branches < 1 or ch.debye_branches < 1 or ch.fit_poles_cmplx < 1
            or ch.fit_rdc_lumps < 1):
        raise ChannelError("the ladder needs a branch of each kind, the fit a complex pole "
                           "and a piece")
    for name in ("fit_f_max", "fit_df", "fit_f_low"):
        if getattr(ch, name) <= 0:
            raise ChannelError(f"{name} must be positive, not {getattr(ch, name)!r}")
    if ch.fit_pole_f_max < ch.fit_f_max:
        raise ChannelError("fit_pole_f_max must not be below fit_f_max: the fit needs poles "
                           "across its data")
    if not 0 < ch.passivity_f_min < ch.fit_f_low or ch.passivity_f_max < 100 * ch.fit_f_max:
        raise ChannelError("the passivity grid must start below fit_f_low and reach at least "
                           "100 fit_f_max")
    if ch.fit_f_low >= ch.fit_df:
        raise ChannelError("fit_f_low must be below fit_df")
    if ch.fit_f_max < ch.fit_f_hi or ch.fit_f_max / ch.fit_df < 100:
        raise ChannelError("the fit needs data up to fit_f_hi at least and 100 points or more")
    piece_delay = ch.trace_length_m * math.sqrt(ch.eps_eff) / 299_792_458.0 / ch.fit_rdc_lumps
    if not 0 <= ch.fit_delay_margin < 0.5 * piece_delay:
        raise ChannelError("fit_delay_margin must not be negative and well below a piece's delay")
    if ch.r_dc < 0 or ch.conn_shunt_c < 0:
        raise ChannelError("r_dc and conn_shunt_c must not be negative")
    if not 1.0 <= ch.eps_eff <= 20.0:
        raise ChannelError(f"eps_eff {ch.eps_eff!r} is not a board's permittivity")
    if not 0.0 < ch.tan_delta < 0.2:
        raise ChannelError(f"tan_delta {ch.tan_delta!r} is out of range (0, 0.2)")
    if not ch.ds_m1 < math.log10(ch.f_ref) < ch.ds_m2:
        raise ChannelError("f_ref must lie inside the Debye band 10^ds_m1 .. 10^ds_m2 Hz")
    if not ch.fit_f_lo < ch.fit_f_hi:
        raise ChannelError("fit_f_lo must be below fit_f_hi")
    if ch.sections_per_wavelength < 10:
        raise ChannelError("the ladder needs at least 10 sections per wavelength at fit_f_hi")


# The specification's channel: 30 cm of FR4-class stripline and the edge connector.
CH14 = Channel(
    name="ch14",
    spice_name="channel14",
    # the specification's channel: 14 dB of SDD21 loss at 5 GHz in total
    target_loss_db=14.0,
    # the specification's 30 cm of host-board trace
    trace_length_m=0.30,
    # 100 ohm differential pair, uncoupled: 50 ohm per line
    trace_z0_odd=50.0,
    # FR4-class stripline: a fully embedded line sees the laminate's own eps_r,
    # 3.8 to 4.2 for FR4 at 1 GHz; 4.0 is the middle (6.67 ns/m, 2.0 ns for 30 cm)
    eps_eff=4.0,
    # FR4-class laminate at 1 GHz: 0.018 to 0.025; 0.022 gives about 6 dB of the
    # 14 dB as dielectric loss at 5 GHz, the usual share on 30 cm of FR4
    tan_delta=0.022,
    # 4 mil (0.10 mm) trace of half-ounce (17.5 um) copper: 1 / (5.8e7 * 0.10e-3 * 17.5e-6)
    r_dc=9.85,
    # skin loss at 1 GHz, tuned (channel.build.tune) so that the whole channel's
    # SDD21 is -14.0 dB at 5 GHz: smooth copper on a 4 mil stripline gives about
    # 60 ohm/m at 1 GHz; the rest is the foil's roughness and current crowding
    r_skin=126.85,
    # edge connector: about 5 mm of pin and finger from the module's edge to the
    # host board's pad
    conn_length_m=5e-3,
    # pins narrower and farther from ground than the trace: 65 ohm odd-mode
    # (130 ohm differential), an inductive step (0.5 nH more, 0.15 pF less than
    # 5 mm of trace)
    conn_z0_odd=65.0,
    # host board's connector pad and via to the stripline layer: 0.2 pF per line,
    # the capacitive half of the step
    conn_shunt_c=0.2e-12,
)

# A longer trace on the same board, for the model: 18 dB at 5 GHz. Only the trace
# length differs from CH14: the same per-metre losses over about 39 cm.
CH18 = dataclasses.replace(
    CH14,
    name="ch18",
    spice_name="channel18",
    target_loss_db=18.0,
    # tuned (channel.build.tune, on the length) to -18.0 dB at 5 GHz
    trace_length_m=0.3885,
)

CHANNELS: dict[str, Channel] = {c.name: c for c in (CH14, CH18)}


def get(name: str | Channel | dict) -> Channel:
    """The named set (or a Channel / a dict of one, validated); ChannelError otherwise."""
    if isinstance(name, Channel):
        validate(name)
        return name
    if isinstance(name, dict):
        return Channel.from_dict(name)
    if not isinstance(name, str) or name not in CHANNELS:
        raise ChannelError(f"no channel parameter set {name!r}; the sets are "
                           f"{', '.join(CHANNELS)}")
    return CHANNELS[name]
