"""Time-step check of the locked loop's jitter"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop
from sievephase import cosim, dco, loopcheck, ngspice, settling
from sievephase import waveform as wf
from sievephase.ngspice import SimulationError
from sievephase.waveform import MeasurementError

CYCLES = 10
STEP = 1e-12
SAVE = ["v(%s)" % loop.SAMPLER, "v(lock)", "v(ref)", "v(fb)"]
LATE_CYCLES = 40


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


def read_figures(folder, names):
    """Figures that the first run printed, from its log"""
    path = Path(folder) / "command.log"
    if not path.exists():
        raise SimulationError("%s: no log of the first run" % path)
    figures = ngspice.parse_figures(path.read_text())
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("%s: %s missing" % (path, ", ".join(missing)))
    return figures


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
    figures = read_figures(folder, ("dco_gain_mhz", "start_error_ps"))
    vdd = record["corner"]["vdd"]
    period = 1 / loop.REF_HZ

    # measure the held window of the first run
    first = ngspice.read_raw(folder / "loop.raw")
    coarse = held_jitter(first, vdd, record["lock_at"])
    ngspice.progress("%s run at a %.1f ps step: %.3f ps peak-to-peak over %d cycles from its lock "
                     "flag at %.2f ns" % (record["corner"]["name"], record["step"] * 1e12,
                                          coarse * 1e12, CYCLES, record["lock_at"] * 1e9))

    # run with the first run's start-up file, which loads the kit's device models
    init = record.get("spice_init") or str(folder.parents[2] / "spice")
    if not Path(init, ".spiceinit").exists():
        raise SimulationError("no simulator start-up file in %s" % init)
    os.environ["SPICE_USERINIT_DIR"] = init
    corner = corner_from(record, folder / "step_check")

    # The ring runs faster at the finer step, so the deck is retuned and the reference
    # placed again at that step, for the first run's start error.
    settings = cosim.Settings(**record["settings"])
    ref_edges, fb_edges, frequency, _ = loop.start_run(corner, settings, "loop_step_start", STEP)
    target = loop.DIVIDE * loop.REF_HZ
    gain = figures["dco_gain_mhz"] * 1e6
    fine = int(round(settings.preset_fine + (target - frequency) / gain))
    if fine != settings.preset_fine and abs(frequency - target) > gain / 2:
        expected = frequency + gain * (fine - settings.preset_fine)
        ngspice.progress("retune at %.1f ps: fine %d, %.4f GHz expected"
                         % (STEP * 1e12, fine, expected / 1e9))
        fb_edges = loop.scaled_edges(fb_edges, frequency, expected)
        frequency = expected
        settings = cosim.Settings(**dict(record["settings"], preset_fine=fine))
    ref_delay, release = loop.place_reference(ref_edges, fb_edges,
                                              figures["start_error_ps"] * 1e-12, frequency)

    # rerun the loop at the finer step until the window after its own flag is held
    tstop = dco.whole_steps(release + (record["lock_at"] - record["release"]) + LATE_CYCLES * period,
                            loop.STOP_GRID)
    ngspice.progress("rerun at a %.1f ps step: release at %.2f ns, stop at the latest at %.1f ns"
                     % (STEP * 1e12, release * 1e9, tstop * 1e9))
    body = loop.top_lines(corner, ref_delay, release, settings)
    level = vdd / 2
    result, _ = loop.run_deck(corner, "loop_step", body, tstop, SAVE, STEP,
                              commands=loop.lock_stop(release, tstop, level, CYCLES))
    raw = result.raw
    if not loopcheck.record_complete(raw["time"], raw["v(lock)"], level, release, tstop,
                                     loop.held_span(CYCLES)):
        raise SimulationError("rerun ended at %.4g s, short of its stop" % raw["time"][-1])
    lock_at, fell = settling.flag_rise(raw["time"], raw["v(lock)"], level)
    if fell:
        raise MeasurementError("the rerun's lock flag fell again")
    _, errors = settling.phase_errors(raw["time"], raw["v(ref)"], raw["v(fb)"], level, after=release)
    fine_pp = held_jitter(raw, vdd, lock_at)
    ngspice.progress("rerun: first error %.2f ps (first run %.2f ps), lock flag %.2f ns after the "
                     "release (first run %.2f ns), %.1f minutes of CPU"
                     % (errors[0] * 1e12, figures["start_error_ps"], (lock_at - release) * 1e9,
                        (record["lock_at"] - record["release"]) * 1e9, loop.cpu_minutes()))

    ngspice.emit("dj10_pp_ps", coarse * 1e12)
    ngspice.emit("dj10_step_ps", record["step"] * 1e12)
    ngspice.emit("dj10_pp_1ps_ps", fine_pp * 1e12)
    ngspice.emit("dj10_change_ps", (fine_pp - coarse) * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, MeasurementError) as exc:
        print("loop_step: %s" % exc, file=sys.stderr)
        sys.exit(1)
