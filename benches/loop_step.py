"""Time-step check of the locked loop's jitter"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop
from sievephase import cosim, dco, ngspice
from sievephase import waveform as wf
from sievephase.ngspice import SimulationError
from sievephase.waveform import MeasurementError

CYCLES = 10
STEP = 1e-12
SAVE = ["v(%s)" % loop.SAMPLER, "v(lock)"]


def read_record(folder):
    path = Path(folder) / loop.RUN_RECORD
    if not path.exists():
        raise SimulationError("%s: no record of a loop run" % path)
    record = json.loads(path.read_text())
    missing = [key for key in ("corner", "ref_delay", "release", "settings", "step", "lock_at", "lsb")
               if key not in record]
    if missing:
        raise SimulationError("%s: %s missing" % (path, ", ".join(missing)))
    if not np.isfinite(record["lock_at"]):
        raise SimulationError("%s: the loop run never raised its lock flag" % path)
    return record


def corner_from(record, workdir):
    fields = record["corner"]
    return ngspice.Corner(name=fields["name"], process=fields["process"], vdd=fields["vdd"],
                          temp=fields["temp"], params=fields["params"], seed=fields["seed"],
                          workdir=Path(workdir), header=Path(fields["header"]),
                          netlist=Path(fields["netlist"]))


def held_jitter(raw, vdd, start, cycles=CYCLES):
    """Peak-to-peak TIE of the sampled phase over `cycles` reference periods from start"""
    edges = wf.rising(raw["time"], raw["v(%s)" % loop.SAMPLER], vdd / 2, after=start)
    return loop.window_jitter(edges, start, cycles)


def main(argv):
    if len(argv) != 2:
        raise SimulationError("usage: python3 -m benches.loop_step RUN_FOLDER")
    folder = Path(argv[1]).resolve()
    record = read_record(folder)
    start = record["lock_at"]

    # measure the held window of the first run
    first = ngspice.read_raw(folder / "loop.raw")
    vdd = record["corner"]["vdd"]
    coarse = held_jitter(first, vdd, start)
    ngspice.progress("%s run at a %.1f ps step: %.3f ps peak-to-peak over %d cycles from the lock "
                     "flag at %.2f ns" % (record["corner"]["name"], record["step"] * 1e12,
                                          coarse * 1e12, CYCLES, start * 1e9))

    # rerun the same deck at the finer step, up to the end of that window, with the
    # simulator's start-up file of the first run, which loads the kit's device models
    init = record.get("spice_init") or str(folder.parents[2] / "spice")
    if not Path(init, ".spiceinit").exists():
        raise SimulationError("no simulator start-up file in %s" % init)
    os.environ["SPICE_USERINIT_DIR"] = init
    corner = corner_from(record, folder / "step_check")
    settings = cosim.Settings(**record["settings"])
    body = loop.top_lines(corner, record["ref_delay"], record["release"], settings)
    tstop = dco.whole_steps(start + (CYCLES + 1) / loop.REF_HZ, loop.STOP_GRID)
    ngspice.progress("rerun at a %.1f ps step to %.1f ns" % (STEP * 1e12, tstop * 1e9))
    result, _ = loop.run_deck(corner, "loop_step", body, tstop, SAVE, STEP)
    fine = held_jitter(result.raw, vdd, start)
    t = result.raw["time"]
    try:
        flag = t[np.nonzero(result.raw["v(lock)"] > vdd / 2)[0][0]]
        ngspice.progress("lock flag of the rerun at %.2f ns" % (flag * 1e9))
    except IndexError:
        ngspice.progress("the rerun's lock flag did not rise within the window")
    ngspice.progress("rerun: %.1f minutes of CPU" % loop.cpu_minutes())

    ngspice.emit("dj10_pp_ps", coarse * 1e12)
    ngspice.emit("dj10_step_ps", record["step"] * 1e12)
    ngspice.emit("dj10_pp_1ps_ps", fine * 1e12)
    ngspice.emit("dj10_change_ps", (fine - coarse) * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, MeasurementError) as exc:
        print("loop_step: %s" % exc, file=sys.stderr)
        sys.exit(1)
