"""DCO tuning curves at tt"""

import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from sievephase import dco, ngspice
from sievephase.ngspice import progress

ROOT = ngspice.ROOT
OUTPUT = ROOT / "doc" / "plots" / "dco_tuning_tt.png"
WORKDIR = ROOT / "build" / "plot_tuning"
CELLS = ("dco_stage", "coarse_bank", "fine_array", "bank_driver", "phase_buffer", "sampler_input",
         "bias")
KIT_CELL = "INVx1_ASAP7_75t_R"
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
BANDS = range(0, dco.COARSE_MAX + 1, 4)
FINE_CODES = (0, 64, 128, 192, dco.FINE_MAX)


def kit_cell(pdk):
    """The kit inverter with its parasitic subcircuits, devices renamed for the OSDI model"""
    text = (Path(pdk) / KIT_NETLIST).read_text()
    blocks = re.findall(r"^\.subckt (\S+).*?^\.ends", text, flags=re.M | re.S | re.I)
    names = [name for name in blocks if name == KIT_CELL or name.startswith("PM_%s%%" % KIT_CELL)]
    if KIT_CELL not in names:
        raise ngspice.SimulationError("%s not found in the kit netlist" % KIT_CELL)
    out = []
    for name in names:
        body = re.search(r"^\.subckt %s\b.*?^\.ends" % re.escape(name), text, flags=re.M | re.S | re.I)
        for line in body.group(0).splitlines():
            if re.match(r"^M\S* ", line):
                line = "N" + re.sub(r"\s+W=\S+", "", line)
            out.append(line)
    return "\n".join(out) + "\n"


def local_corner():
    """The tt corner of the specification at 25 C, for runs outside signoff"""
    limits = tomllib.loads((ROOT / "signoff" / "sievephase.limits.toml").read_text())
    tt = next(c for c in limits["corner"] if c["name"] == "tt")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    WORKDIR.mkdir(parents=True, exist_ok=True)
    (WORKDIR / ".spiceinit").write_text(
        "set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)
    header = WORKDIR / "header.spice"
    lines = ["* tt temp=25", ".include %s/asap7/models/ngspice/7nm_TT.pm" % pdk,
             ".temp 25", ".param vdd=%g" % tt["vdd"]]
    lines += [".param %s=%g" % item for item in tt["params"].items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = WORKDIR / "cells.spice"
    cells = ['.include "%s"' % (ROOT / "circuits" / (cell + ".sp")) for cell in CELLS]
    netlist.write_text("\n".join(cells) + "\n" + kit_cell(pdk))
    return ngspice.Corner(name="tt", process="tt", vdd=tt["vdd"], temp=25.0,
                          params=dict(tt["params"]), seed=None, workdir=WORKDIR,
                          header=header, netlist=netlist)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = ngspice.Corner.from_env() if os.environ.get("SIGNOFF_HEADER") else local_corner()
    progress("tuning curves at %s, %g C, every fourth band" % (corner.name, corner.temp))

    # measure every fourth band at five fine codes
    ends = dco.end_periods(corner, name="tuning_ends")
    codes = [(band, fine) for band in BANDS for fine in FINE_CODES]
    freqs = np.array(dco.frequencies(corner, codes, name="tuning", ends=ends)).reshape(len(BANDS), -1)
    for band, row in zip(BANDS, freqs):
        progress("band %2d: %s GHz" % (band, " ".join("%.4f" % (f / 1e9) for f in row)))

    # draw one curve per band
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, len(BANDS)))
    for band, row, colour in zip(BANDS, freqs, colours):
        axes.plot(FINE_CODES, row / 1e9, color=colour, marker=".", linewidth=1)
        axes.annotate(str(band), (FINE_CODES[-1], row[-1] / 1e9), fontsize=6,
                      xytext=(3, 0), textcoords="offset points", va="center")
    axes.axhspan(4.0, 4.8, color="0.9", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 275)
    axes.set_title("DCO tuning, every fourth band, tt 25 C (benches/plot_tuning.py)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    progress("wrote %s" % OUTPUT.relative_to(ROOT))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, dco.DcoError, ValueError) as error:
        print("plot_tuning failed: %s" % error, file=sys.stderr)
        sys.exit(1)
