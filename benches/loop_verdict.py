"""Verdict of one transistor loop run for make loop"""

import sys
from pathlib import Path

from sievephase.ngspice import parse_figures

# Figures of bench loop that a row judges at some corner, and where they are judged
JUDGED_ELSEWHERE = {
    "dj_pp_ps": "deterministic jitter is judged at ss_hot only, and at tt the held window "
                "is shorter than the model's limit cycle, so the bench prints no figure",
}


class VerdictError(RuntimeError):
    pass


def verdict(run_dir):
    """Figures of the run, whether it locked, and the judged figures it did not print"""
    log = Path(run_dir) / "command.log"
    if not log.is_file():
        raise VerdictError("%s is missing, so the loop bench did not run" % log)
    figures = parse_figures(log.read_text())
    if "locked" not in figures:
        raise VerdictError("%s holds no 'locked' figure, so the bench stopped early" % log)
    if figures["locked"] not in (0.0, 1.0):
        raise VerdictError("locked = %g is neither 0 nor 1" % figures["locked"])
    missing = {name: why for name, why in JUDGED_ELSEWHERE.items() if name not in figures}
    return figures, figures["locked"] == 1.0, missing


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m benches.loop_verdict RUN_DIR", file=sys.stderr)
        return 2
    try:
        figures, locked, missing = verdict(argv[0])
    except VerdictError as exc:
        print("loop: %s" % exc, file=sys.stderr)
        return 1
    print("# loop run in %s" % argv[0])
    for name in ("locked", "lock_time_ns", "step_error_pct", "power_mw", "bench_cpu_min"):
        if name in figures:
            print("#   %s %g" % (name, figures[name]))
    for name, why in missing.items():
        print("# not judged here: %s (%s)" % (name, why))
    print("# verdict: %s" % ("locked" if locked else "did not lock"))
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
