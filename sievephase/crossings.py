"""Corner crossings table"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path("signoff/sievephase.limits.toml")
BENCHES = ("dco", "divider", "tdc", "phases", "dcd", "div2", "bias")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    corner: str
    settings: tuple

    def arguments(self):
        words = ["--corner", self.corner]
        for key, value in self.settings:
            words += ["--at", "%s=%g" % (key, value)]
        return words


# Keep the passive crossings at their corner's own supply and temperature, so that
# the rows swept over temperature run once
CROSSINGS = (
    Crossing("ss_cold", "slow and cold", "ss_hot", (("temp", -40),)),
    Crossing("ff_hot_low", "fast and hot at low supply", "ff_cold",
             (("vdd", 0.665), ("temp", 125))),
    Crossing("ss_passives_low", "slow devices, low R and C", "ss_hot",
             (("temp", 125), ("rscale", 0.85), ("cscale", 0.85))),
    Crossing("ff_passives_high", "fast devices, high R and C", "ff_cold",
             (("temp", -40), ("rscale", 1.15), ("cscale", 1.15))),
)


class CrossingError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    def limit_text(self):
        unit = (" " + self.unit) if self.unit else ""
        if self.low is not None and self.high is not None:
            return "%g to %g%s" % (self.low, self.high, unit)
        if self.low is not None:
            return "at least %g%s" % (self.low, unit)
        return "at most %g%s" % (self.high, unit)

    def holds(self, value):
        if not math.isfinite(value):
            return False
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def worst(self, values):
        """The value furthest on the wrong side of the limits"""
        def shortfall(value):
            below = (self.low - value) if self.low is not None else -math.inf
            above = (value - self.high) if self.high is not None else -math.inf
            return max(below, above)
        return max(values, key=shortfall)


@dataclass
class Outcome:
    bench: str
    crossing: Crossing
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and all(r["status"] == "met" or r["stretch"] for r in self.rows)


def read_limits(path):
    """Corners by name and the rows of each bench"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CrossingError("cannot read limits %s: %s" % (path, exc)) from exc
    corners = {c["name"]: c for c in data.get("corner", [])}
    rows = {}
    for spec in data.get("spec", []):
        bench, _, _ = spec["figure"].partition(".")
        rows.setdefault(bench, []).append(Row(
            name=spec["name"], figure=spec["figure"], low=spec.get("min"),
            high=spec.get("max"), unit=spec.get("unit", ""),
            stretch=bool(spec.get("stretch", False))))
    if not corners or not rows:
        raise CrossingError("limits %s hold no corners or no rows" % path)
    return corners, rows


def expected_settings(crossing, corners):
    """Process, vdd, temperature and passive scales that every run must show"""
    if crossing.corner not in corners:
        raise CrossingError("corner %s is not in the limits" % crossing.corner)
    corner = corners[crossing.corner]
    settings = {"process": corner["process"], "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"])}
    for key in ("rscale", "cscale"):
        settings[key] = float(corner["params"][key])
    for key, value in crossing.settings:
        settings[key] = float(value)
    return settings


def read_values(path):
    """Rows of a values.csv, each as (row, where, value); any flaw raises"""
    if not path.is_file():
        raise CrossingError("no values.csv")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError("values.csv has no header %s" % ",".join(VALUES_HEADER))
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError("values.csv line %d has %d fields" % (number, len(line)))
        try:
            value = float(line[2])
        except ValueError:
            raise CrossingError("values.csv line %d has value %r" % (number, line[2])) from None
        if not math.isfinite(value):
            raise CrossingError("values.csv line %d has value %r" % (number, line[2]))
        values.append((line[0], line[1], value))
    if not values:
        raise CrossingError("values.csv holds no rows")
    return values


def read_header(path):
    """Process, temperature and parameters of one run's header.spice"""
    settings = {}
    for line in path.read_text().splitlines():
        model = re.search(r"7nm_([A-Za-z]+)\.pm", line)
        if line.startswith(".include") and model:
            settings["process"] = model.group(1).lower()
        elif line.startswith(".temp"):
            settings["temp"] = float(line.split()[1])
        elif line.startswith(".param"):
            name, _, value = line.split(None, 1)[1].partition("=")
            try:
                settings[name.strip()] = float(value)
            except ValueError:
                pass
    return settings


def check_headers(bench_dir, expected):
    """Every run folder of the bench must carry the crossing's settings"""
    folders = sorted(p for p in bench_dir.glob("*") if p.is_dir()) if bench_dir.is_dir() else []
    if not folders:
        raise CrossingError("no run folder under %s" % bench_dir)
    for folder in folders:
        header = folder / "header.spice"
        if not header.is_file():
            raise CrossingError("%s has no header.spice" % folder.name)
        seen = read_header(header)
        for key, value in expected.items():
            got = seen.get(key)
            same = got == value if key == "process" else (
                got is not None and math.isclose(got, value, rel_tol=1e-9, abs_tol=1e-12))
            if not same:
                raise CrossingError("%s runs with %s %s, not %s" % (folder.name, key, got, value))
    return len(folders)


def bench_error(log):
    """The first reason that signoff gives for a bench command that exited badly"""
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        found = re.search(r"the command of bench \S+ exited with \d+: (.*?)(; see |$)", line)
        if found:
            return found.group(1).strip()
    return None


def judge(runs, bench, crossing, corners, rows):
    """Rows of one bench at one crossing, with every reason it cannot pass"""
    outcome = Outcome(bench, crossing)
    base = runs / crossing.name / bench
    status = base.with_name(bench + ".status")

    # read the exit code kept beside the run
    exit_code = None
    if not status.is_file():
        outcome.problems.append("no run (no status file)")
    else:
        words = status.read_text().split()
        if not words or not words[0].lstrip("-").isdigit():
            outcome.problems.append("unreadable status file")
        else:
            exit_code = int(words[0])

    # confirm that the overrides reached the decks
    try:
        expected = expected_settings(crossing, corners)
        check_headers(base / "spec" / bench, expected)
    except (CrossingError, OSError) as exc:
        outcome.problems.append(str(exc))

    # judge each row at its worst place
    try:
        values = read_values(base / "spec" / "values.csv")
    except (CrossingError, OSError) as exc:
        outcome.problems.append(str(exc))
        values = []
    for row in rows.get(bench, []):
        found = [(where, value) for name, where, value in values if name == row.name]
        if not found:
            outcome.rows.append({"row": row, "value": None, "where": "", "status": "no value",
                                 "stretch": row.stretch})
            continue
        worst = row.worst([value for _, value in found])
        where = next(w for w, v in found if v == worst)
        outcome.rows.append({"row": row, "value": worst, "where": where,
                             "status": "met" if row.holds(worst) else "missed",
                             "stretch": row.stretch})
    if not rows.get(bench):
        outcome.problems.append("the limits hold no row for bench %s" % bench)

    # signoff sim exits with 1 on a missed row, so only an exit that no miss explains fails the run
    missed = any(entry["status"] == "missed" for entry in outcome.rows)
    if exit_code not in (None, 0) and not (exit_code == 1 and missed):
        outcome.problems.append("signoff sim exited with %d" % exit_code)
    if outcome.problems:
        error = bench_error(base.with_name(bench + ".log"))
        if error:
            outcome.problems.append("bench error: " + error.replace("|", "/"))
    return outcome


def table(outcomes, corners, revision):
    lines = [
        "# Corner crossings",
        "",
        "This file is generated by `make crossings` (`sievephase/crossings.py`) from single-bench "
        "schematic runs of `signoff sim` on revision %s. Do not edit it by hand." % revision,
        "",
        "Each block's shortest bench runs once at every crossing below, outside CI. A crossing is "
        "a sign-off corner with some of its settings moved to the other end of the specification's "
        "range. The passive crossings keep their corner's own supply and temperature, so the rows "
        "that sweep temperature run once, at the end where that corner is judged.",
        "",
        "| Crossing | Process | Supply | Temperature | R and C scale | signoff sim arguments |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        expected = expected_settings(crossing, corners)
        lines.append("| %s (%s) | %s | %g V | %g C | %g, %g | `%s` |" % (
            crossing.name, crossing.about, expected["process"], expected["vdd"],
            expected["temp"], expected["rscale"], expected["cscale"],
            " ".join(crossing.arguments())))
    passed = sum(1 for outcome in outcomes if outcome.passed)
    lines += ["", "## Results", "",
              "%d of %d runs met every row of their bench." % (passed, len(outcomes)), "",
              "| Bench | Crossing | Row | Limit | Worst | Where | Status |",
              "|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        for entry in outcome.rows:
            row = entry["row"]
            value = "-" if entry["value"] is None else "%g" % entry["value"]
            status = entry["status"] + (" (stretch)" if entry["stretch"] else "")
            if outcome.problems and entry["status"] != "missed":
                status = "failed run"
            lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (
                outcome.bench, outcome.crossing.name, row.name, row.limit_text(), value,
                entry["where"] or "-", status))
    failed = [o for o in outcomes if o.problems]
    lines += ["", "## Failed runs", ""]
    if failed:
        lines.append("A failed run counts against its rows, whatever figures it left.")
        lines.append("")
        lines.append("| Bench | Crossing | Reason |")
        lines.append("|---|---|---|")
        for outcome in failed:
            lines.append("| %s | %s | %s |" % (outcome.bench, outcome.crossing.name,
                                               "; ".join(outcome.problems)))
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    arguments = sub.add_parser("args", help="signoff sim arguments of one crossing")
    arguments.add_argument("crossing")
    sub.add_parser("names", help="names of the crossings")
    write = sub.add_parser("table", help="judge the runs and write the table")
    write.add_argument("runs", type=Path)
    write.add_argument("output", type=Path)
    write.add_argument("--limits", type=Path, default=LIMITS)
    write.add_argument("--benches", default=",".join(BENCHES))
    write.add_argument("--revision", required=True, help="revision that the runs were made on")
    options = parser.parse_args(argv)

    if options.command == "names":
        print(" ".join(c.name for c in CROSSINGS))
        return 0
    if options.command == "args":
        for crossing in CROSSINGS:
            if crossing.name == options.crossing:
                print(" ".join(crossing.arguments()))
                return 0
        print("no crossing %s" % options.crossing, file=sys.stderr)
        return 2

    corners, rows = read_limits(options.limits)
    outcomes = []
    for bench in options.benches.split(","):
        for crossing in CROSSINGS:
            outcome = judge(options.runs, bench, crossing, corners, rows)
            verdict = "passed" if outcome.passed else "FAILED"
            print("# %s at %s: %s %s" % (bench, crossing.name, verdict,
                                         "; ".join(outcome.problems)), flush=True)
            outcomes.append(outcome)
    options.output.write_text(table(outcomes, corners, options.revision))
    print("# wrote %s" % options.output)
    failures = [o for o in outcomes if not o.passed]
    if failures:
        print("%d of %d runs failed or missed a row" % (len(failures), len(outcomes)),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
