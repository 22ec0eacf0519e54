"""ngspice runs for the benches"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Lines that mean a run is void even when ngspice exits with code 0
FATAL = (
    "error",
    "aborted",
    "timestep too small",
    "no such vector",
    "could not find",
    "unknown subckt",
    "unknown model",
    "singular matrix",
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    """The corner that signoff gives a command bench, read from its environment"""

    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    seed: int | None
    workdir: Path
    header: Path
    netlist: Path
    extra: dict = field(default_factory=dict)

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        params = {}
        for key in ("rscale", "cscale", "wire", "cwire", "avt"):
            value = env.get("SIGNOFF_" + key.upper())
            if value is None or value == "":
                raise SimulationError("corner parameter %s missing" % key)
            params[key] = float(value)
        seed = env.get("SIGNOFF_SEED") or None
        return cls(name=env["SIGNOFF_CORNER"], process=env.get("SIGNOFF_PROCESS", ""),
                   vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                   params=params, seed=int(seed) if seed else None,
                   workdir=Path(env["SIGNOFF_DIR"]), header=Path(env["SIGNOFF_HEADER"]),
                   netlist=Path(env["SIGNOFF_NETLIST"]))


@dataclass
class Result:
    figures: dict
    log: str
    raw: dict | None
    deck: Path


def deck_text(corner, title, body, levels=(), seed=None, mismatch=False,
              params=None):
    """A whole deck: seed first (ngspice keeps the first seed option), then header and cells"""
    lines = ["* " + title]
    lines.append(".option seed=%d" % (seed if seed is not None else 1))
    lines.append('.include "%s"' % corner.header)
    lines.append('.include "%s"' % corner.netlist)
    for level in levels:
        lines.append('.include "%s"' % (ROOT / "circuits" / (level + ".sp")))
    lines.append(".param mismatch=%d" % (1 if mismatch else 0))
    for key, value in (params or {}).items():
        lines.append(".param %s=%s" % (key, value))
    lines.append(body.rstrip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(corner, name, body, levels=(), seed=None, mismatch=False, params=None,
        save=None, tstop=None, timeout=3600, commands=("run",)):
    """Write and run one deck in the corner's folder.

    body holds the circuit and its analysis line; save lists the vectors that
    are written to NAME.raw; tstop, when given, is checked against the raw file.
    commands are the control lines that run the analysis.
    """
    workdir = Path(corner.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / (name + ".sp")
    raw_path = workdir / (name + ".raw")
    if raw_path.exists():
        raw_path.unlink()
    control = [".control", "set filetype=binary"] + list(commands)
    if save:
        control.append("write %s %s" % (raw_path, " ".join(save)))
    control += ["quit", ".endc"]
    text = deck_text(corner, name, body + "\n" + "\n".join(control), levels,
                     seed, mismatch, params)
    deck.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError("%s: time-out after %d s" % (name, timeout)) from exc
    log = proc.stdout + proc.stderr
    (workdir / (name + ".log")).write_text(log)
    check_log(name, log, proc.returncode)
    raw = None
    if save:
        if not raw_path.exists():
            raise SimulationError("%s: no waveform file was written" % name)
        raw = read_raw(raw_path)
        if tstop is not None:
            end = raw["time"][-1]
            if end < tstop * (1 - 1e-6):
                raise SimulationError("%s: run ended at %.4g s of %.4g s" % (name, end, tstop))
    return Result(figures=parse_figures(log), log=log, raw=raw, deck=deck)


def check_log(name, log, returncode):
    if returncode != 0:
        raise SimulationError("%s: ngspice exit code %d\n%s" % (name, returncode, tail(log)))
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("warning") or "no error" in low:
            continue
        for word in FATAL:
            if word in low:
                raise SimulationError("%s: %s\n%s" % (name, line.strip(), tail(log)))


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_raw(path):
    """Read a binary ngspice raw file of real vectors into a dict of arrays"""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise SimulationError("%s: not a binary raw file" % path)
    header = data[:at].decode("latin-1").splitlines()
    nvars = npoints = None
    names = []
    flags = ""
    reading = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            nvars = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise SimulationError("%s: garbled raw header" % path)
    if "complex" in flags:
        raise SimulationError("%s: complex data is not read here" % path)
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if values.size < nvars * npoints:
        npoints = values.size // nvars
        if npoints == 0:
            raise SimulationError("%s: no data points" % path)
    values = values[: nvars * npoints].reshape(npoints, nvars)
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def emit(name, value):
    """Print one figure in the form signoff reads"""
    if value is None or not np.isfinite(value):
        raise SimulationError("figure %s has no value" % name)
    print("%s = %.6g" % (name, value), flush=True)


def progress(message):
    """Progress lines carry no '=' so that signoff never takes them for figures"""
    print("# " + message.replace("=", ":"), flush=True)
