"""Bench figures with single and doubled wiring"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from sievephase import extras
from sievephase.ngspice import ROOT

BENCHES = ("div2", "divider", "phases", "tdc")
CONFIG = ROOT / "signoff" / "sievephase.toml"
CONDITION = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?:_temp_(?P<temp>-?[0-9.]+))?"
                       r"(?:_wire_(?P<wire>[0-9.]+))?$")
SHRINK = 0.5


class MarginError(RuntimeError):
    pass


def read_figures(text):
    """Figures of a bench's command.log, empty when the bench stopped before printing any.

    Progress lines start with '#', and a line of the form 'name = value' must be a figure.
    """
    try:
        figures = extras.read_figures(text)
    except extras.ExtrasError as exc:
        raise MarginError("unreadable figure in a bench log: %s" % exc) from exc
    if figures and not all(line.strip() == "" or line.lstrip().startswith("#") or extras.FIGURE.match(line.strip())
                           for line in text.splitlines()):
        raise MarginError("a bench log mixes figures with other lines")
    return figures


def load_config(path):
    """Corners and the non-stretch limits of each figure, from a configuration and its includes"""
    path = Path(path)
    parts = [tomllib.loads(path.read_text())]
    include = parts[0].get("include")
    for name in [include] if isinstance(include, str) else (include or []):
        parts.append(tomllib.loads((path.parent.parent / name).read_text()
                                   if not Path(name).is_absolute() else Path(name).read_text()))
    corners = {}
    rows = []
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        rows += part.get("spec", [])
    return corners, limits_of(rows)


def limits_of(rows):
    """{figure: [(min, max, row name, corners or None)]} from spec rows, stretch rows left out"""
    limits = {}
    for row in rows:
        if row.get("stretch"):
            continue
        if "figure" not in row or ("min" not in row and "max" not in row):
            raise MarginError("row %s has no figure or limit" % row.get("name"))
        limits.setdefault(row["figure"], []).append(
            (row.get("min"), row.get("max"), row["name"], row.get("corners")))
    return limits


def limit_at(limits, figure, corner):
    """Tightest min and max of a figure's rows that hold at the corner"""
    low = high = None
    for least, most, _, corners in limits.get(figure, []):
        if corners is not None and corner not in corners:
            continue
        if least is not None:
            low = least if low is None else max(low, least)
        if most is not None:
            high = most if high is None else min(high, most)
    return low, high


def margin(value, low, high):
    """Distance to the nearer limit, negative when a limit is missed; None without a limit"""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances) if distances else None


def condition(name, corners):
    """Corner, temperature and wire factor of a run folder such as ss_hot_temp_-40.0_wire_2.0"""
    match = CONDITION.match(name)
    if not match or match.group("corner") not in corners:
        raise MarginError("unknown run folder %r" % name)
    corner = corners[match.group("corner")]
    temp = float(match.group("temp")) if match.group("temp") else float(corner["temp"])
    wire = (float(match.group("wire")) if match.group("wire")
            else float(corner.get("params", {}).get("wire", 1)))
    return corner["name"], temp, wire


def collect(folders, corners, benches=BENCHES):
    """{(bench, corner, temp): {wire: (figures, source)}} over the run folders, later folders first"""
    runs = {}
    for folder in folders:
        folder = Path(folder)
        spec = folder / "spec"
        if not spec.is_dir():
            raise MarginError("%s holds no spec folder" % folder)
        for bench in benches:
            for run in sorted((spec / bench).glob("*/command.log")):
                corner, temp, wire = condition(run.parent.name, corners)
                figures = read_figures(run.read_text())
                runs.setdefault((bench, corner, temp), {})[wire] = (figures, folder.name)
    if not runs:
        raise MarginError("no run of %s in %s" % (", ".join(benches), ", ".join(map(str, folders))))
    return runs


def extras_benches(folder):
    """Extras bench of an extras folder such as build/signoff/extras/divider"""
    if folder.name not in BENCHES:
        raise MarginError("%s is not the extras folder of %s" % (folder, ", ".join(BENCHES)))
    return (folder.name + "_extras",)


def rows(runs, limits, single=1.0, doubled=2.0):
    """One row a figure of each bench and condition that ran with both wire factors"""
    table = []
    for (bench, corner, temp), by_wire in sorted(runs.items()):
        if single not in by_wire or doubled not in by_wire:
            continue
        (one, source_one), (two, source_two) = by_wire[single], by_wire[doubled]
        if not one or not two:
            table.append({"bench": bench, "corner": corner, "temp": temp, "figure": "(run failed)",
                          "x1": None if not one else len(one), "x2": None if not two else len(two),
                          "change": None, "low": None, "high": None, "margin_x1": None,
                          "margin_x2": None, "shrinks": False, "failed": True,
                          "runs": (source_one, source_two)})
            continue
        for name in sorted(set(one) | set(two)):
            if name not in one or name not in two:
                raise MarginError("%s at %s %g C prints %s with one wiring only"
                                  % (bench, corner, temp, name))
            figure = "%s.%s" % (bench, name)
            low, high = limit_at(limits, figure, corner)
            before = margin(one[name], low, high)
            after = margin(two[name], low, high)
            shrinks = (before is not None and after is not None
                       and (after < 0 or (before > 0 and after < SHRINK * before)))
            table.append({"bench": bench, "corner": corner, "temp": temp, "figure": name,
                          "x1": one[name], "x2": two[name], "change": two[name] - one[name],
                          "low": low, "high": high, "margin_x1": before, "margin_x2": after,
                          "shrinks": shrinks, "failed": False, "runs": (source_one, source_two)})
    return table


def unpaired(runs, single=1.0, doubled=2.0):
    return [(key, sorted(by_wire)) for key, by_wire in sorted(runs.items())
            if single not in by_wire or doubled not in by_wire]


def number(value):
    return "-" if value is None else "%.4g" % value


def limit_text(row):
    parts = []
    if row["low"] is not None:
        parts.append(">= %g" % row["low"])
    if row["high"] is not None:
        parts.append("<= %g" % row["high"])
    return " ".join(parts) or "-"


def render(table, markdown=False):
    heads = ["bench", "corner", "temp", "figure", "x1", "x2", "change", "limit",
             "margin x1", "margin x2", "runs"]
    lines = []
    cells = []
    for row in table:
        flag = " (shrinks by over half)" if row["shrinks"] else ""
        if row["margin_x1"] and row["margin_x2"] is not None and row["margin_x1"] > 0:
            flag = " (%.0f %% kept)" % (100 * row["margin_x2"] / row["margin_x1"]) + flag
        if row["failed"]:
            cells.append([row["bench"], row["corner"], "%g C" % row["temp"], row["figure"],
                          "failed" if row["x1"] is None else "ran", "failed" if row["x2"] is None else "ran",
                          "-", "-", "-", "-", " / ".join(row["runs"])])
            continue
        cells.append([row["bench"], row["corner"], "%g C" % row["temp"], row["figure"],
                      number(row["x1"]), number(row["x2"]), "%+.4g" % row["change"],
                      limit_text(row), number(row["margin_x1"]), number(row["margin_x2"]) + flag,
                      " / ".join(row["runs"])])
    if markdown:
        lines.append("| " + " | ".join(heads) + " |")
        lines.append("|" + "---|" * len(heads))
        lines += ["| " + " | ".join(c) + " |" for c in cells]
    else:
        widths = [max(len(h), *(len(c[k]) for c in cells)) if cells else len(h)
                  for k, h in enumerate(heads)]
        lines.append("  ".join(h.ljust(w) for h, w in zip(heads, widths)))
        lines += ["  ".join(c.ljust(w) for c, w in zip(cell, widths)) for cell in cells]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as "
                        "build/signoff/sievephase; a later folder's run replaces an earlier one's")
    parser.add_argument("--extras", nargs="*", default=[], help="folders of make BENCH-extras, "
                        "such as build/signoff/extras/divider, read where they exist")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--markdown", action="store_true")
    args = parser.parse_args(argv)
    try:
        corners, limits = load_config(args.config)
        runs = collect(args.folders, corners)
        absent = []
        for folder in args.extras:
            if not (Path(folder) / "spec").is_dir():
                absent.append(folder)
                continue
            runs.update(collect([folder], corners, extras_benches(Path(folder))))
        table = rows(runs, limits)
    except (MarginError, OSError, tomllib.TOMLDecodeError) as error:
        print("wire margins: %s" % error, file=sys.stderr)
        return 1
    for folder in absent:
        print("# no extras run in %s; make %s-extras makes one" % (folder, Path(folder).name))
    print("# figures with wire x1 and x2, change x2 - x1, margin to the specification's limit")
    print(render(table, args.markdown))
    for (bench, corner, temp), wires in unpaired(runs):
        print("# %s at %s %g C ran with wire x%s only" % (bench, corner, temp,
                                                          " and x".join("%g" % w for w in wires)))
    shrunk = [row for row in table if row["shrinks"]]
    failed = [row for row in table if row["failed"]]
    print("# %d figures, %d of them with a margin that shrinks by more than half; "
          "%d pairs with a failed run, which signoff judges" % (len(table) - len(failed), len(shrunk),
                                                                 len(failed)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
