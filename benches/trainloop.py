"""The real logic's tap-training port as the far-end partner's transmitter.

LogicTransmitter compiles rtl/*.sv with tb/train_tb.sv in Icarus 13 (iverilog
-g2012), starts vvp with pipes on its standard input and output, and then, for each
request(cmd, pre, post), writes one line `REQ cmd pre post`, reads the bench's one
answer line and returns the statuses the logic gave on tr_stat_pre/tr_stat_post
while tr_ack was high. codes() gives the codes the logic drives on its ffe_pre and
ffe_post thermometer pins after the last answer (the far-end signal of
model/partner.py is formed from them; the partner's decisions never read them).
The bench brings qc_logic up with BIAS_WAIT 1 and CTRL = EN alone (no capture step,
no duty calibration), then sets CTRL.TR_EN (tb/train_tb.sv's header); TR_INIT and
TR_MAX keep their reset values (pre 0 / post 4, 255 requests).

Each answer is checked before it is used: the line's form, its request number (one
more than the last), the statuses 0..3, the pins a thermometer that agrees with the
FFE register, pre + post <= 8, and TR_CNT[9:0] (the logic's count of the requests of
the session). tr_cnt is TR_CNT after the last answer. close() sends END and checks
the bench's END line and its exit; each answer's handshake must take the port's 3 wclk
edges each way. A vvp that dies, prints an ERROR line or anything
that does not parse raises TrainLoopError with the bench's output so far (kept in the
run folder, train_tb.log). Every wait of the bench is bounded by a count of wclk
cycles (tb/train_tb.sv), so no wait here has a time-out in seconds.

Run: tests/test_trainloop.py (directed requests against the protocol's rules, both
orders where the logic picks; trainings on synthetic channels equal to those through
the protocol's reference; a bench that dies or answers garbage) and benches/model.py's
training under signoff sim at tt and ss_hot (5 and 6 requests, 0.21 and 0.30 CPU s with
the compile).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from numbers import Integral
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "train_tb.sv"

_READY_RE = re.compile(r"^READY status=([0-9a-f]{4}) trcnt=(\d+) pre=(-?\d+) post=(-?\d+)$")
_ANS_RE = re.compile(r"^ANS (\d+) ([0-3]) ([0-3]) (-?\d+) (-?\d+) (\d+) (\d+) (\d+) "
                     r"([0-9a-f]{4}) (\d+) (\d+)$")
HANDSHAKE_EDGES = 3       # wclk edges from tr_valid to tr_ack, either way (the port's rules)
_END_RE = re.compile(r"^END trcnt=(\d+) status=([0-9a-f]{4})$")
STATUS_TR_ON = 1 << 12


class TrainLoopError(RuntimeError):
    """The bench failed or answered what the protocol does not allow."""


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"trainloop: {name} is not on PATH (Icarus Verilog 13 is needed)")
    return path


def _field(v, name: str) -> int:
    if isinstance(v, bool) or not isinstance(v, Integral) or not 0 <= v <= 3:
        raise ValueError(f"trainloop: the {name} field must be an integer 0..3, not {v!r}")
    return int(v)


class LogicTransmitter:
    """request(cmd, pre, post) -> (stat_pre, stat_post) and codes() -> (pre, post) on
    the real qc_logic in Icarus (module docstring). Use as a context manager, or call
    close()."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.log_path = self.run_dir / "train_tb.log"
        self._lines: list[str] = []
        self.requests = 0
        self.tr_cnt = 0
        self.status = 0
        self._closed = False
        self._proc = None
        iverilog, vvp = _tool("iverilog"), _tool("vvp")
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise FileNotFoundError("trainloop: no rtl/*.sv")
        if not BENCH.is_file():
            raise FileNotFoundError(f"trainloop: {BENCH} is missing")
        exe = self.run_dir / "train_tb.vvp"
        comp = subprocess.run([iverilog, "-g2012", "-s", "train_tb", "-o", str(exe),
                               *map(str, rtl), str(BENCH)], capture_output=True, text=True)
        (self.run_dir / "train_tb_compile.log").write_text(comp.stdout + comp.stderr)
        if comp.returncode != 0:
            raise TrainLoopError(f"trainloop: iverilog failed:\n{comp.stdout}{comp.stderr}")
        self._proc = subprocess.Popen([vvp, "-n", str(exe)], stdin=subprocess.PIPE,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      text=True, bufsize=1, cwd=self.run_dir)
        m = _READY_RE.match(self._read())
        if m is None:
            self._fail(f"the bench's first line is not READY: {self._lines[-1]!r}")
        self.status, self.tr_cnt = int(m[1], 16), int(m[2])
        self._codes = (int(m[3]), int(m[4]))
        if not self.status & STATUS_TR_ON or self.tr_cnt != 0:
            self._fail(f"the session did not start (STATUS {m[1]}, TR_CNT {self.tr_cnt})")
        self._check_codes(self._codes, self._codes)

    # ------------------------------------------------------------ the pipe
    def _read(self) -> str:
        """The bench's next line (blocking; the bench's waits are bounded by counts)."""
        line = self._proc.stdout.readline()
        if line == "":
            rc = self._proc.wait()
            self._fail(f"vvp ended (exit {rc}) before answering")
        line = line.rstrip("\n")
        self._lines.append(line)
        if line.startswith("ERROR"):
            self._fail(f"the bench reported: {line}")
        return line

    def _write_log(self) -> None:
        self.log_path.write_text("".join(l + "\n" for l in self._lines))

    def _fail(self, what: str):
        self._closed = True
        if self._proc is not None and self._proc.poll() is None:
            self._proc.kill()
            self._proc.wait()
        self._write_log()
        tail = "\n".join(self._lines[-10:])
        raise TrainLoopError(f"trainloop: {what}\n(last lines of {self.log_path}):\n{tail}")

    def _check_codes(self, pins, reg) -> None:
        pre, post = pins
        if pre < 0 or post < 0:
            self._fail(f"the ffe_pre/ffe_post pins are not thermometer codes (decoded {pins})")
        if tuple(reg) != tuple(pins):
            self._fail(f"the pins carry {pins} but the FFE register reads {tuple(reg)}")
        if pre > 8 or post > 8 or pre + post > 8:
            self._fail(f"codes {pins} break pre + post <= 8")

    # ------------------------------------------------------------ the transmitter
    def request(self, cmd: int, pre: int, post: int) -> tuple[int, int]:
        if self._closed:
            raise TrainLoopError("trainloop: request after close")
        fields = (_field(cmd, "cmd"), _field(pre, "pre"), _field(post, "post"))
        self._lines.append("> REQ %d %d %d" % fields)
        try:
            self._proc.stdin.write("REQ %d %d %d\n" % fields)
            self._proc.stdin.flush()
        except BrokenPipeError:
            self._fail("vvp closed its input")
        line = self._read()
        m = _ANS_RE.match(line)
        if m is None:
            self._fail(f"unparsed answer line {line!r}")
        n, sp, sq = int(m[1]), int(m[2]), int(m[3])
        pins, reg = (int(m[4]), int(m[5])), (int(m[6]), int(m[7]))
        cnt, status = int(m[8]), int(m[9], 16)
        edges = (int(m[10]), int(m[11]))
        if n != self.requests + 1:
            self._fail(f"answer number {n}, expected {self.requests + 1}")
        if edges != (HANDSHAKE_EDGES, HANDSHAKE_EDGES):
            self._fail(f"tr_ack rose and fell {edges} wclk edges after tr_valid, not "
                       f"{HANDSHAKE_EDGES} each")
        self._check_codes(pins, reg)
        if not self.tr_cnt <= cnt <= self.tr_cnt + 1:
            self._fail(f"TR_CNT went from {self.tr_cnt} to {cnt} in one request")
        self.requests = n
        self.tr_cnt, self.status, self._codes = cnt, status, pins
        return sp, sq

    def codes(self) -> tuple[int, int]:
        return self._codes

    def close(self) -> None:
        if self._closed:
            return
        self._lines.append("> END")
        try:
            self._proc.stdin.write("END\n")
            self._proc.stdin.flush()
        except BrokenPipeError:
            self._fail("vvp closed its input")
        m = _END_RE.match(self._read())
        if m is None:
            self._fail(f"unparsed end line {self._lines[-1]!r}")
        if int(m[1]) != self.tr_cnt:
            self._fail(f"TR_CNT {m[1]} at the end, {self.tr_cnt} after the last answer")
        self.status = int(m[2], 16)
        rest = self._proc.stdout.read()
        self._lines.extend(rest.splitlines())
        self._proc.stdin.close()
        rc = self._proc.wait()
        self._closed = True
        self._write_log()
        extra = [l for l in rest.splitlines() if l.strip() and "$finish called" not in l]
        if rc != 0 or extra:
            raise TrainLoopError(f"trainloop: vvp exited with {rc} after END, extra output "
                                 f"{extra!r}")

    def __enter__(self):
        return self

    def __exit__(self, exc_type, exc, tb):
        if exc_type is None:
            self.close()
        elif not self._closed and self._proc is not None:
            self._closed = True
            if self._proc.poll() is None:
                self._proc.kill()
                self._proc.wait()
            self._write_log()
        return False
