"""Running ngspice on the IHP SG13G2 kit for the project's own block benches.

The sign-off benches get their model lines from signoff ($SIGNOFF_HEADER). The
block benches that are run by hand or by `make` (one cell, one corner) use this
module instead: it writes the same kind of header for a named corner of
signoff/quadcarve.limits.toml, a .spiceinit that loads the kit's OSDI models,
runs ngspice in batch mode on one thread, and reads back the figures that the
deck prints as `name = number`.

Every failure raises: an unknown corner, a missing kit, an ngspice error, a
figure that was not printed.
"""
from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quadcarve.limits.toml"

# What the corner table's res/cap/hbt words mean in the kit's corner libraries.
_RES = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
_CAP = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
_HBT = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}
_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
_DIO = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    """ngspice failed, or a figure the bench needs was not printed."""


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the IHP SG13G2 kit is needed")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models").is_dir():
        raise SpiceError(f"no IHP SG13G2 ngspice models under {kit}")
    return kit


def corners() -> dict[str, dict]:
    """The corner table of the specification, by name."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def corner(name: str) -> dict:
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    c = dict(table[name])
    c.setdefault("res", "typ")
    c.setdefault("cap", "typ")
    c.setdefault("hbt", "typ")
    c["vcc"] = c.get("params", {}).get("vcc")
    if c["vcc"] is None:
        raise SpiceError(f"corner {name} gives no vcc")
    return c


def header(name: str, esd: bool = False) -> str:
    """Model lines, temperature and supply parameters for corner `name`."""
    c = corner(name)
    models = kit_dir() / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* corner {name}",
        f".lib {models}/cornerMOSlv.lib {_MOS[c['process']]}",
        f".lib {models}/cornerMOShv.lib {_MOS[c['process']]}",
        f".lib {models}/cornerRES.lib {_RES[c['res']]}",
        f".lib {models}/cornerCAP.lib {_CAP[c['cap']]}",
        f".lib {models}/cornerHBT.lib {_HBT[c['hbt']]}",
        f".lib {models}/cornerDIO.lib {_DIO[c['process']]}",
    ]
    if esd:
        lines.append(f".include {models}/sg13g2_esd.lib")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vcc={c['vcc']}"]
    return "\n".join(lines) + "\n"


def spiceinit() -> str:
    osdi = kit_dir() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / f}'" for f in OSDI]
    lines += ["set num_threads=1", "set ng_nomodcheck"]
    return "\n".join(lines) + "\n"


def esd_include() -> str:
    """The kit's ESD diode models, which signoff's header does not load."""
    return f".include {kit_dir() / 'libs.tech' / 'ngspice' / 'models' / 'sg13g2_esd.lib'}\n"


def stdcell_include() -> str:
    return f".include {kit_dir() / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}\n"


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(text: str) -> dict[str, float]:
    """Every `name = number` line of an ngspice log (the last value of each name)."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


_FATAL = re.compile(r"(^|\s)(error|fatal|timestep too small|singular matrix|aborted)",
                    re.IGNORECASE)
# A singular matrix at the start of an operating point that gmin or source stepping
# then solves ("... stepping completed") is ngspice's own recovery, not a failure; a
# singular matrix with no completed stepping after it stays fatal.
_SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
_RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def fatal_lines(log: str) -> list[str]:
    """The lines of an ngspice log that make a run fail (see _FATAL, _RECOVERED)."""
    lines = log.splitlines()
    bad = []
    for k, line in enumerate(lines):
        if not _FATAL.search(line) or "osdi" in line.lower() or "no error" in line.lower():
            continue
        if _SINGULAR.search(line) and not _FATAL.search(_SINGULAR.sub("", line)):
            if any(_RECOVERED.search(later) for later in lines[k + 1:k + 40]):
                continue
        bad.append(line)
    return bad


_REFERENCE = re.compile(rb"Reference value\s*:\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


def proc_cpu_s(pid: int) -> float:
    """CPU seconds (user + system) of a running process, from /proc (0 once it is gone)."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def reference_times(chunk: bytes) -> list[float]:
    """The simulated times (s) of ngspice's 'Reference value : T' progress reports in a
    piece of its output, in order."""
    return [float(m.group(1)) for m in _REFERENCE.finditer(chunk)]


def run(deck: str, rundir: Path, name: str = "deck", timeout_s: int = 3600,
        progress=None) -> str:
    """Write `deck` into `rundir`, run ngspice there in batch mode, return its log.

    Raises SpiceError when ngspice exits non-zero or its log reports an error.
    The time-out is a guard against a hung process only; a run that hits it fails.
    progress, if given, is called as progress(simulated_s, cpu_s) each time ngspice
    reports how far its transient has come (its 'Reference value' lines, about once
    a wall second), with the CPU seconds of the ngspice process so far.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit())
    path = rundir / f"{name}.sp"
    path.write_text(deck)
    try:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=rundir,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    err: list[bytes] = []
    reader = threading.Thread(target=lambda: err.append(proc.stderr.read()), daemon=True)
    reader.start()
    out: list[bytes] = []
    deadline = time.monotonic() + timeout_s
    while True:
        chunk = proc.stdout.read1(65536)
        if not chunk:
            break
        out.append(chunk)
        if progress is not None:
            for t_sim in reference_times(chunk):
                progress(t_sim, proc_cpu_s(proc.pid))
        if time.monotonic() > deadline:
            proc.kill()
            proc.wait()
            raise SpiceError(f"ngspice did not finish {path} within {timeout_s} s")
    try:
        proc.wait(timeout=max(1.0, deadline - time.monotonic()))
    except subprocess.TimeoutExpired as exc:
        proc.kill()
        proc.wait()
        raise SpiceError(f"ngspice did not finish {path} within {timeout_s} s") from exc
    reader.join()
    log = (b"".join(out) + b"".join(err)).decode("utf-8", errors="replace")
    (rundir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} on {path}; see {rundir / (name + '.log')}")
    bad = fatal_lines(log)
    if bad:
        raise SpiceError(f"ngspice reported: {bad[0].strip()} (in {path})")
    return log


class Progress:
    """A progress reporter for spicekit.run: a line on stderr each `every` seconds of
    simulated time and at each new phase, `WHAT: 12.0 ns simulated, PHASE, 310 CPU s`
    (the ngspice process's CPU so far). phases: [(start time s, name), ...] in order;
    the phase of a time is the last one started at or before it."""

    def __init__(self, what: str, phases: list[tuple[float, str]], every: float = 2e-9,
                 stream=None):
        if not phases or any(b[0] < a[0] for a, b in zip(phases, phases[1:])):
            raise ValueError("phases must be a non-empty list in order of time")
        if not every > 0:
            raise ValueError(f"every must be positive, not {every!r}")
        self.what, self.phases, self.every = what, list(phases), float(every)
        self.stream = stream if stream is not None else sys.stderr
        self.next_t = 0.0
        self.phase = None
        self.lines: list[str] = []

    def phase_at(self, t_sim: float) -> str:
        name = self.phases[0][1]
        for start, n in self.phases:
            if t_sim >= start:
                name = n
        return name

    def __call__(self, t_sim: float, cpu_s: float) -> None:
        ph = self.phase_at(t_sim)
        if t_sim < self.next_t and ph == self.phase:
            return
        self.phase = ph
        while self.next_t <= t_sim:
            self.next_t += self.every
        line = f"{self.what}: {t_sim * 1e9:.1f} ns simulated, {ph}, {cpu_s:.0f} CPU s"
        self.lines.append(line)
        print(line, file=self.stream, flush=True)


# Drawn blocks: what is simulated in place of the schematic netlist when a bench runs
# by hand (under signoff the configuration's layout and extracted keys decide): the
# netlists that signoff/quadcarve.toml and signoff/carve.toml name, ffe_driver's and
# carve_mux4's extractions with the drawn wires' resistance (layout/wire_resistance.py)
# reduced by layout/reduce_pex.py (`make layout`). The capacitance-only netlists
# (build/pex/ffe_driver_reduced.spice, build/pex/carve_mux4_reduced.spice) stay built
# for comparisons, which name them themselves; no bench takes them from here.
DRAWN = {"pad_esd": ROOT / "build" / "pex" / "pad_esd.spice",
         "ffe_driver": ROOT / "build" / "pex" / "ffe_driver_rc_reduced.spice",
         "carve_mux4": ROOT / "build" / "pex" / "carve_mux4_rc_reduced.spice"}


def leaf_netlist(cell: str, cells: Path) -> Path:
    """The netlist of a leaf for a bench run by hand: a drawn block's extraction
    (DRAWN), else cells/CELL.spice. A missing file is an error."""
    p = DRAWN.get(cell, Path(cells) / f"{cell}.spice")
    if not p.is_file():
        what = "make layout" if cell in DRAWN else "make netlists"
        raise SpiceError(f"{p} is missing: run `{what}`")
    return p


def driver_arguments(ap, bench: str) -> None:
    """The by-hand options of a driver bench (driver_inputs): --corner, --driver, --rundir."""
    ap.add_argument("--corner", help="by hand only (signoff sets SIGNOFF_*)")
    ap.add_argument("--driver", help="with --corner: the driver's netlist "
                    "(default the netlist DRAWN names)")
    ap.add_argument("--rundir", help=f"with --corner: run folder (default build/{bench}/CORNER)")


def driver_inputs(bench: str, name: str | None, driver: str | None, rundir: str | None
                  ) -> tuple[str, str, Path, float]:
    """(model header, netlist, run folder, vdd) of a bench of the drawn driver with its
    pads and bias (ffe_driver, pad_esd, bias_gen): signoff's $SIGNOFF_* when set, else
    for corner `name` by hand (the driver's netlist `driver`, default DRAWN's; the run
    folder `rundir`, default build/BENCH/CORNER). Neither given is an error."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))
    if not name:
        raise SpiceError("give --corner, or run under signoff")
    vdd = float(corner(name)["vdd"])
    drv = Path(driver) if driver else DRAWN["ffe_driver"]
    if not drv.is_file():
        raise SpiceError(f"{drv} is missing: run `make layout`")
    parts = [drv.read_text()] + [leaf_netlist(c, ROOT / "build" / "cells").read_text()
                                 for c in ("pad_esd", "bias_gen")]
    where = Path(rundir or ROOT / "build" / bench / name).resolve()
    return header(name), "\n".join(parts), where, vdd


def thermometer(code: int, what: str = "code", width: int = 8) -> list[bool]:
    """The driver's thermometer pins of an FFE code (0..width): bit k is code > k, as
    qc_logic drives ffe_pre and ffe_post. Anything else is refused."""
    if isinstance(code, bool) or not isinstance(code, int):
        try:
            import numpy as _np
            ok = isinstance(code, _np.integer)
        except ImportError:
            ok = False
        if not ok:
            raise ValueError(f"{what} must be an integer, not {code!r}")
    if not 0 <= code <= width:
        raise ValueError(f"{what} must lie within 0..{width}, not {code}")
    return [code > k for k in range(width)]


def need(figs: dict[str, float], *names: str) -> list[float]:
    """The named figures, or SpiceError naming the first one missing."""
    missing = [n for n in names if n not in figs]
    if missing:
        raise SpiceError(f"the deck printed no {', '.join(missing)}")
    return [figs[n] for n in names]


def child_cpu_s() -> float:
    """CPU seconds (user + system) of every child process waited for so far (the
    ngspice and Icarus runs a bench has made): each bench prints its cpu_s from it."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime
