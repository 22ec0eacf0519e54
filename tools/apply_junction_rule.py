"""Junction rule onto every transistor of circuits/"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
INCLUDE = ".include junction.inc"
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
NFIN = re.compile(r"^nfin=(.+)$", re.IGNORECASE)


def split_comment(line):
    """Device text and its inline comment, if any"""
    at = line.find(" $")
    return (line, "") if at < 0 else (line[:at].rstrip(), line[at:])


def subcircuits(lines):
    """Line ranges and ports of each .subckt block"""
    blocks = []
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            start, ports = index, words[2:]
            follow = index + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                ports += lines[follow][1:].split()
                follow += 1
            lowered = [p.lower() for p in ports]
            ports = ports[:lowered.index("params:")] if "params:" in lowered else ports
        elif words and words[0].lower() == ".ends" and start is not None:
            blocks.append((start, index, set(ports)))
            start = None
    return blocks


def shared_nets(lines, first, last, ports):
    """Nets inside a block that join the source or drain of exactly two transistors of one type and only wire loads"""
    diffusion = defaultdict(list)
    other = set()
    for line in lines[first + 1:last]:
        text, _ = split_comment(line)
        words = text.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        kind = words[0][0].upper()
        if kind == "N":
            drain, gate, source, body, model = words[1:6]
            polarity = "p" if "pmos" in model.lower() else "n"
            diffusion[drain].append(polarity)
            diffusion[source].append(polarity)
            other.update((gate, body))
        elif kind == "C" and "wire" in text:
            continue
        else:
            other.update(w for w in words[1:] if "=" not in w and not w.startswith("{"))
    return {net for net, types in diffusion.items()
            if len(types) == 2 and len(set(types)) == 1 and net not in other and net not in ports}


def junction_words(fins, drain_shared, source_shared):
    def pair(shared):
        prefix = "shared_junction" if shared else "junction"
        return "{%s_area(%s)}" % (prefix, fins), "{%s_perimeter(%s)}" % (prefix, fins)
    source_area, source_perimeter = pair(source_shared)
    drain_area, drain_perimeter = pair(drain_shared)
    return ["asej=" + source_area, "adej=" + drain_area,
            "psej=" + source_perimeter, "pdej=" + drain_perimeter]


def rewrite_device(line, shared):
    text, comment = split_comment(line)
    words = [w for w in text.split() if w.split("=")[0].lower() not in JUNCTION_KEYS]
    drain, source = words[1], words[3]
    at = next((i for i, w in enumerate(words) if NFIN.match(w)), None)
    if at is None:
        raise SystemExit("no nfin on device line: %s" % line)
    fins = NFIN.match(words[at]).group(1).strip("{}")
    words[at + 1:at + 1] = junction_words(fins, drain in shared, source in shared)
    return " ".join(words) + comment


def apply(path):
    lines = path.read_text().splitlines()
    devices = shared_count = 0
    for first, last, ports in subcircuits(lines):
        shared = shared_nets(lines, first, last, ports)
        for index in range(first + 1, last):
            if lines[index][:1].upper() == "N":
                words = lines[index].split()
                shared_count += (words[1] in shared) + (words[3] in shared)
                lines[index] = rewrite_device(lines[index], shared)
                devices += 1
    if devices and INCLUDE not in lines:
        lines.insert(1, INCLUDE)
    path.write_text("\n".join(lines) + "\n")
    return devices, shared_count


def main():
    total = 0
    for path in sorted(CIRCUITS.glob("*.sp")):
        devices, shared = apply(path)
        total += devices
        if devices:
            print("%-20s %3d transistors, %2d terminals on a shared diffusion" % (path.name, devices, shared))
    print("junction rule on %d transistors" % total)
    return 0 if total else 1


if __name__ == "__main__":
    sys.exit(main())
