#!/usr/bin/env python3
"""logic: the self-checking bench of qc_logic (rtl/) in Icarus, as a signoff command bench.

Compiles and runs two benches with Icarus 13 (iverilog -g2012, vvp):
  tb/qc_logic_tb.sv  the register block, the sequencer, the duty loop closed
                     around the bench model of the corrector, replica filter and
                     comparator (tb/qc_dcc_model.sv), the capture phase with the
                     clocks stretched 1.2 ns at each change of cap_sel, the timed
                     waits counted in cycles against their registers (BIAS_WAIT,
                     CAP_CFG, DCC_SETTLE, DCC_ENDSTOP, DCC_STEPS), the 64:32 order,
                     the PRBS7 generator against tests/cases/prbs7_254.txt and the
                     checker with injected errors, PRBS15 and PRBS31 against their
                     recurrences and the checker on each, the tap training at the
                     tr_* ports (every status, preset, initialise, done, the
                     time-out, the order against the sequencer and the duty loop),
                     the detector enables (cap_det_en, dcc_det_en) against a model
                     of the detectors' power, after every bring-up and with the
                     DET hold bits
  tb/qc_reset_tb.sv  the reset test: every output bit known during and after reset
and prints:
  failures = N                failed checks of qc_logic_tb (each also listed as a miss)
  checks = N                  checks qc_logic_tb made
  calib_timeout_flagged = 0|1 a duty error beyond the corrector's range timed out,
                              was flagged and did not report convergence
  reset_unknown_outputs = N   output bits of qc_logic unknown (x or z) at the reset test
  reset_checks = N            times the reset test scanned the outputs
Each failed check is printed as a line "listed miss: NAME (DETAIL)".

It exits non-zero when iverilog or vvp is missing, a compile or a run fails or
times out, or a bench's output does not parse (a line it does not know, a
missing or garbled DONE summary line, a missing FIGURE line, counts that
disagree) or shows that a bench checked nothing (no CHECK line, checks=0). The logic is corner-free
RTL: the bench runs once; the corner variables of signoff are not used.
Work folder: $SIGNOFF_DIR, else build/work/logic/bench.
"""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MAIN_TB = [ROOT / "tb" / "qc_dcc_model.sv", ROOT / "tb" / "qc_logic_tb.sv"]
RESET_TB = [ROOT / "tb" / "qc_reset_tb.sv"]
PRBS_CASE = ROOT / "tests" / "cases" / "prbs7_254.txt"
TIMEOUT_S = 600      # a guard only: both benches end by counts in about 6 CPU seconds

_CHECK = re.compile(r"^CHECK (\S+) (PASS|FAIL) ?(.*)$")
_MISS = re.compile(r"^MISS (\S+) ?(.*)$")
_FIGURE = re.compile(r"^FIGURE (\w+) (-?\d+)$")
_DONE = re.compile(r"^DONE checks=(\d+) failures=(\d+)$")
_UNKNOWN = re.compile(r"^UNKNOWN (\S+) (\S+) ([01xzXZ])$")


class BenchError(RuntimeError):
    """The bench could not run or its output did not parse."""


def parse_bench(text: str, figures_needed: tuple[str, ...], check_lines: bool = True) -> dict:
    """Parse the output of qc_logic_tb (check_lines True) or qc_reset_tb (False).

    Returns {"checks", "failures", "misses": [(name, detail)], "figures": {name: int},
    "unknown": [(phase, port)]}. Raises BenchError on any line it does not know, a
    missing, garbled or repeated DONE summary line, a missing figure, or counts that
    disagree. With check_lines, the bench must print at least one CHECK line and its
    DONE line must count exactly the CHECK lines and the failed ones (each listed by a
    MISS line); without, it prints no CHECK line and its DONE line must count at
    least one check. A bench that checked nothing never passes.
    """
    checks, misses, figures, unknown = [], [], {}, []
    done = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or "$finish called" in line:
            continue
        if done is not None:
            raise BenchError(f"output after the DONE line: {line!r}")
        if m := _CHECK.match(line):
            checks.append((m[1], m[2] == "PASS", m[3]))
        elif m := _MISS.match(line):
            misses.append((m[1], m[2]))
        elif m := _FIGURE.match(line):
            if m[1] in figures:
                raise BenchError(f"figure {m[1]} printed twice")
            figures[m[1]] = int(m[2])
        elif m := _UNKNOWN.match(line):
            unknown.append((m[1], m[2]))
        elif m := _DONE.match(line):
            done = (int(m[1]), int(m[2]))
        elif line.startswith("DONE"):
            raise BenchError(f"garbled DONE line: {line!r}")
        else:
            raise BenchError(f"unparsed line in the bench output: {line!r}")
    if done is None:
        raise BenchError("the bench printed no DONE line (it stopped early)")
    if done[0] == 0:
        raise BenchError("the bench made no check (DONE says checks=0)")
    if done[1] > done[0]:
        raise BenchError(f"DONE says {done[1]} failures in {done[0]} checks")
    for name in figures_needed:
        if name not in figures:
            raise BenchError(f"the bench printed no figure {name}")
    failed = [c for c in checks if not c[1]]
    if check_lines:
        if not checks:
            raise BenchError("the bench printed no CHECK line")
        if done != (len(checks), len(failed)):
            raise BenchError(f"DONE says {done[0]} checks, {done[1]} failures; the CHECK lines "
                             f"say {len(checks)} and {len(failed)}")
        if [m[0] for m in misses] != [c[0] for c in failed]:
            raise BenchError("the MISS lines do not match the failed CHECK lines")
        if unknown:
            raise BenchError("UNKNOWN lines in a bench of CHECK lines")
    elif checks or misses:
        raise BenchError("CHECK or MISS lines in a bench that counts without them")
    return {"checks": done[0], "failures": done[1], "misses": misses, "figures": figures,
            "unknown": unknown}


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH (Icarus Verilog 13 is needed)")
    return path


def _run(cmd: list[str], cwd: Path, what: str) -> str:
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{what} timed out after {TIMEOUT_S} s") from exc
    (cwd / f"{what}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{what} exited with {p.returncode}:\n{(p.stdout + p.stderr)[-3000:]}")
    return p.stdout


def run(work: Path) -> dict:
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    for f in [*RTL, *MAIN_TB, *RESET_TB, PRBS_CASE]:
        if not f.is_file():
            raise BenchError(f"missing source {f.relative_to(ROOT)}")
    if not RTL:
        raise BenchError("no rtl/*.sv")
    work.mkdir(parents=True, exist_ok=True)
    main_exe, reset_exe = work / "qc_logic_tb.vvp", work / "qc_reset_tb.vvp"
    _run([iverilog, "-g2012", "-s", "qc_logic_tb", "-o", str(main_exe),
          *map(str, RTL), *map(str, MAIN_TB)], work, "compile_main")
    _run([iverilog, "-g2012", "-s", "qc_reset_tb", "-o", str(reset_exe),
          *map(str, RTL), *map(str, RESET_TB)], work, "compile_reset")
    main = parse_bench(_run([vvp, "-n", str(main_exe), f"+prbs={PRBS_CASE}"], work, "run_main"),
                       ("calib_timeout_flagged",))
    reset = parse_bench(_run([vvp, "-n", str(reset_exe)], work, "run_reset"),
                        ("reset_unknown_outputs", "reset_checks"), check_lines=False)
    flag = main["figures"]["calib_timeout_flagged"]
    if flag not in (0, 1):
        raise BenchError(f"calib_timeout_flagged = {flag} is not 0 or 1")
    if reset["figures"]["reset_unknown_outputs"] != len(reset["unknown"]):
        raise BenchError("reset_unknown_outputs disagrees with the UNKNOWN lines")
    if reset["figures"]["reset_checks"] != reset["checks"]:
        raise BenchError("reset_checks disagrees with the reset test's DONE line")
    if reset["figures"]["reset_unknown_outputs"] != reset["failures"]:
        raise BenchError("reset_unknown_outputs disagrees with the reset test's DONE line")
    return {"main": main, "reset": reset}


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "work" / "logic" / "bench"
    try:
        r = run(work)
    except BenchError as exc:
        print(f"logic bench error: {exc}", file=sys.stderr)
        return 1
    main_r, reset_r = r["main"], r["reset"]
    print(f"failures = {main_r['failures']}")
    print(f"checks = {main_r['checks']}")
    print(f"calib_timeout_flagged = {main_r['figures']['calib_timeout_flagged']}")
    print(f"reset_unknown_outputs = {reset_r['figures']['reset_unknown_outputs']}")
    print(f"reset_checks = {reset_r['figures']['reset_checks']}")
    for name, detail in main_r["misses"]:
        print(f"listed miss: {name} ({detail.replace('=', ': ')})")
    for phase, port in reset_r["unknown"]:
        print(f"unknown after reset: {port} ({phase})")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Icarus CPU seconds (compile and run, both benches): {cpu.ru_utime + cpu.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
