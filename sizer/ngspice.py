"""Running a candidate at a corner in ngspice, and reading what came back.

A worker keeps one ngspice per corner alive in pipe mode (`ngspice -p deck`): the deck and its
models load once, and each candidate is a block of commands (alterparam for each size, reset, the
analyses) ending in an echoed end marker. `batch=True` runs one `ngspice -b` per candidate and
corner instead (same commands, wrapped in .control), as a fall-back.

Each run ends in one of three outcomes, decided by markers found in the log (design review R9):
  result      the end marker is there, no convergence failure, every figure reads as a number;
  infeasible  the end marker is there and so is one of ngspice's own convergence failure
              messages: the candidate is counted and can never be the best;
  error       anything else (no end marker, a non-zero exit, an ngspice "Error", NaN, a value
              that is not a number, a missing data file): SizerError, which stops the sizer.
"""
import os
import re
import select
import subprocess
import time
from string import Template

from . import SizerError
from .measure import read_table, startup_figures, tank_figures

END_MARKER = "sizer_end = 1"
LOADED_MARKER = "sizer_loaded = 1"
# ngspice's own messages when an analysis does not converge (lower case).
CONVERGENCE = ("timestep too small", "singular matrix", "iteration limit reached",
               "no convergence", "simulation(s) aborted", "operating point could not")
OP_FIGURES = ("itail_t15", "vtail_t15", "idd_t15", "vcm_t15")
AC_FILES = {"b15_t15": "ac_b15_t15.dat", "b15_t8": "ac_b15_t8.dat", "b0_t8": "ac_b0_t8.dat"}
TRAN_FILE = "tran_b15_t15.dat"
DATA_FILES = tuple(AC_FILES.values()) + (TRAN_FILE,)
SPICEINIT = """* written by the sizer: the kit's settings, one thread, plain output for wrdata
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set nomoremode
set wr_singlescale
set wr_vecnames
"""
_NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def classify_log(text, returncode=0):
    """Outcome of one run from its log: ("result", None), ("infeasible", message), or raise."""
    lines = text.splitlines()
    if returncode not in (0, None):
        raise SizerError(f"ngspice exited with code {returncode}")
    if not any(line.strip() == END_MARKER for line in lines):
        raise SizerError("ngspice log has no end marker: the run was cut short or garbled")
    for line in lines:
        low = line.lower()
        if any(c in low for c in CONVERGENCE):
            return "infeasible", line.strip()
    for line in lines:
        if line.strip().lower().startswith("error"):
            raise SizerError(f"ngspice reported an error: {line.strip()}")
    return "result", None


def op_figures(text):
    """The `name = value` figures the deck prints; each must appear once as a finite number."""
    found = {}
    for line in text.splitlines():
        m = _NUMBER.match(line)
        if m and m.group(1) in OP_FIGURES:
            if m.group(1) in found:
                raise SizerError(f"ngspice log prints {m.group(1)} twice")
            try:
                value = float(m.group(2))
            except ValueError:
                raise SizerError(f"ngspice log: {m.group(1)} = {m.group(2)} is not a number") \
                    from None
            if value != value or value in (float("inf"), float("-inf")):
                raise SizerError(f"ngspice log: {m.group(1)} is {m.group(2)}")
            found[m.group(1)] = value
    missing = [n for n in OP_FIGURES if n not in found]
    if missing:
        raise SizerError(f"ngspice log lacks the figures {', '.join(missing)}")
    return found


def read_outcome(text, folder, run, returncode=0):
    """Outcome and figures of one candidate at one corner: (kind, figures or message)."""
    kind, message = classify_log(text, returncode)
    if kind == "infeasible":
        return kind, message
    figures = op_figures(text)
    for key, name in AC_FILES.items():
        d = read_table(os.path.join(folder, name), 5)
        tank = tank_figures(d[:, 0], d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4])
        if key == "b0_t8":
            figures["f_b0_t8"] = tank["f"]
        elif key == "b15_t8":
            figures["f_b15_t8"] = tank["f"]
            figures["gm_ratio_b15_t8"] = tank["ratio"]
        else:
            figures["gm_ratio_b15_t15"] = tank["ratio"]
            figures["gneg_b15_t15"] = tank["gneg"]
            figures["gloss_b15_t15"] = tank["gloss"]
    d = read_table(os.path.join(folder, TRAN_FILE), 2)
    st = startup_figures(d[:, 0], d[:, 1], run["edge"], run["window"], run["settle_tol"],
                         floor=run["swing_floor"])
    figures["settle_b15_t15"] = st["settle"]
    figures["swing_b15_t15"] = st["swing"]
    return "result", figures


def code_commands(prefix, code, vdd):
    """alter commands that set a 4-bit code on sources v<prefix>3..0."""
    return "\n".join(f"alter v{prefix}{b} dc={vdd if (code >> b) & 1 else 0}" for b in (3, 2, 1, 0))


def candidate_commands(template, values, vdd, seed, run):
    """The command block for one candidate (sizer/candidate.control filled in)."""
    alters = "\n".join(f"alterparam {k}={v:.6g}" for k, v in values.items())
    text = Template(template).substitute(
        seed=seed, alterparams=alters, dir=".",
        band0=code_commands("b", 0, vdd), band15=code_commands("b", 15, vdd),
        tail8=code_commands("t", 8, vdd), tail15=code_commands("t", 15, vdd),
        ac_points=run["ac_points"], ac_start=f"{run['ac_start']:.6g}",
        ac_stop=f"{run['ac_stop']:.6g}", tran_step=f"{run['tran_step']:.6g}",
        tran_stop=f"{run['edge'] + run['window']:.6g}", window=f"{run['window']:.6g} s")
    return [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]


class Worker:
    """One worker: its own run folder and, per corner, one live ngspice (or batch runs)."""

    def __init__(self, folder, decks, control, vdds, run, seed, batch=False):
        self.folder = folder
        self.decks = decks          # corner -> deck path (in folder/<corner>/)
        self.control = control
        self.vdds = vdds
        self.run_settings = run
        self.seed = seed
        self.batch = batch
        self.procs = {}
        self.seconds = 0.0
        self.runs = 0

    def _start(self, corner):
        deck = self.decks[corner]
        proc = subprocess.Popen(["ngspice", "-p", os.path.basename(deck)],
                                cwd=os.path.dirname(deck), stdin=subprocess.PIPE,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.procs[corner] = proc
        text, rc = self._send(proc, [f"echo {LOADED_MARKER}"], LOADED_MARKER)
        log = os.path.join(os.path.dirname(deck), "load.log")
        with open(log, "w") as fh:
            fh.write(text)
        if rc is not None:
            raise SizerError(f"ngspice stopped while loading {deck} (code {rc}); see {log}")
        bad = [l for l in text.splitlines() if l.strip().lower().startswith("error")]
        if bad:
            raise SizerError(f"ngspice could not load {deck}: {bad[0].strip()}; see {log}")

    def _send(self, proc, commands, marker):
        """Send commands, read until a line equal to marker; returns (text, exit code or None)."""
        proc.stdin.write(("\n".join(commands) + "\n").encode())
        proc.stdin.flush()
        fd = proc.stdout.fileno()
        buf = b""
        deadline = time.monotonic() + self.run_settings["timeout"]
        while True:
            for line in buf.decode(errors="replace").splitlines():
                if line.strip() == marker:
                    return buf.decode(errors="replace"), None
            left = deadline - time.monotonic()
            if left <= 0:
                proc.kill()
                raise SizerError(f"ngspice gave no end marker within "
                                 f"{self.run_settings['timeout']} s")
            ready, _, _ = select.select([fd], [], [], left)
            if ready:
                chunk = os.read(fd, 65536)
                if not chunk:   # ngspice has gone
                    return buf.decode(errors="replace"), proc.wait()
                buf += chunk

    def evaluate(self, corner, values):
        """Run one candidate at one corner: (kind, figures or message)."""
        t0 = time.monotonic()
        cdir = os.path.dirname(self.decks[corner])
        for name in DATA_FILES:     # stale data must never be read as this run's
            try:
                os.remove(os.path.join(cdir, name))
            except FileNotFoundError:
                pass
        commands = candidate_commands(self.control, values, self.vdds[corner], self.seed,
                                      self.run_settings)
        if self.batch:
            text, rc = self._batch(corner, commands)
        else:
            if corner not in self.procs:
                self._start(corner)
            text, rc = self._send(self.procs[corner], commands, END_MARKER)
            if rc is not None:
                del self.procs[corner]
        log = os.path.join(cdir, "candidate.log")
        with open(log, "w") as fh:
            fh.write(text)
        try:
            outcome = read_outcome(text, cdir, self.run_settings, rc)
        except SizerError as exc:
            raise SizerError(f"{corner}: {exc} (log: {log})") from None
        self.seconds += time.monotonic() - t0
        self.runs += 1
        return outcome

    def _batch(self, corner, commands):
        deck = self.decks[corner]
        text = open(deck).read().rstrip()
        if not text.endswith(".end"):
            raise SizerError(f"{deck} does not end in .end")
        batch = os.path.join(os.path.dirname(deck), "batch.cir")
        with open(batch, "w") as fh:
            fh.write(text[:-4] + ".control\n" + "\n".join(commands) + "\n.endc\n.end\n")
        try:
            p = subprocess.run(["ngspice", "-b", "batch.cir"], cwd=os.path.dirname(deck),
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               timeout=self.run_settings["timeout"])
        except subprocess.TimeoutExpired:
            raise SizerError(f"ngspice -b {batch} ran past {self.run_settings['timeout']} s") \
                from None
        return p.stdout.decode(errors="replace"), p.returncode

    def close(self):
        for proc in self.procs.values():
            try:
                proc.stdin.write(b"quit\n")
                proc.stdin.close()
                proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                proc.kill()
        self.procs = {}
