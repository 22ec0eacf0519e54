"""Controller closed around the plant, and the reset test"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import controller
from model.controller import CALIBRATION_FIELDS, REGISTERS, ControllerPlant, column, mark_cycle
from model.harness import HarnessError
from model.parameters import ParameterError
from model.plant import DIVIDE, Plant
from sievephase.loopgain import GainError, Loop, response
from sievephase.ngspice import ROOT, emit, progress

PLANTS = ROOT / "tests" / "cases" / "controller_plants.json"
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
LOCK_LIMIT_S = 4.0e-6
DRIFT_LIMIT_S = 20e-12
START_CYCLES = 1600
HELD = 100
SELF_TEST_COUNT = 512
CONTROL_RUN = 0x06
RAMP_RATE = 165.0 / 1e-3
DRIFT_START = 25.0
DRIFT_UP_CODES = 140
DRIFT_DOWN_CODES = 200
OFF_FINE = 164
OFF_DOWN_CODES = 150
BANDWIDTH_LOW_HZ = 6.4e6
BANDWIDTH_HIGH_HZ = 9.6e6
MARGIN_LOW_DEG = 55.0
CARRY_FINE = 138
CARRIES = [[64, 4, 1.5], [128, 4, 3.0], [192, 4, 1.5]]
CALIBRATION_READS = list(CALIBRATION_FIELDS.values()) + ["RATIO_LOW", "RATIO_HIGH"]


def cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in usage)


def cold(after=HELD):
    return [{"op": "reset", "cycles": 4},
            {"op": "run", "cycles": START_CYCLES, "until": "lock", "after": after, "name": "locked"}]


def cold_read(ref_hz, after=HELD):
    """A cold start with the operating pair for the reference written after the reset,
    then reads of the calibrated gains, the ratio and the learned steps"""
    start = cold(after)
    return (start[:1] + controller.operating_writes(ref_hz) + start[1:]
            + [{"op": "read", "name": name, "address": REGISTERS[name]} for name in CALIBRATION_READS])


def true_gain(description, ref_hz, band, fine, temperature):
    """Fine gain in Hz a code of the plant at a band and fine code, over four codes"""
    plant = ControllerPlant.from_description(description, ref_hz, band, int(round(fine)))
    low, high = max(fine - 2.0, 0.0), min(fine + 2.0, 255.0)
    return ((plant.dco_frequency(band, high, temperature) - plant.dco_frequency(band, low, temperature))
            / (high - low))


def operating_loop(record):
    """Calibrated operating loop on the plant's true gain at the lock code: figures and verdict"""
    loop = record["loop"]
    reads = record["reads"]
    values = controller.calibration_values({name: reads[name][-1] for name in CALIBRATION_READS
                                            if reads.get(name)})
    first = int(np.argmax(column(record, "lock") == 1))
    band = int(column(record, "coarse")[-1])
    fine = float(np.mean(column(record, "fine")[first:]))
    gain_hz = true_gain(loop["plant"], loop["ref_hz"], band, fine, loop["temperature"])
    plant = Loop(dco_gain_hz=gain_hz, tdc_lsb_s=loop["tdc_lsb_s"], ref_hz=loop["ref_hz"])
    try:
        result = response(plant, values["kp"], values["ki"])
    except GainError as error:
        return False, "operating loop kp %d/2^%d ki %d/2^%d has no response: %s" % (
            values["kp_mant"], values["kp_shift"], values["ki_mant"], values["ki_shift"], error)
    measured = controller.RESET_LOOP_GAIN / 256 / values["ratio"] if values["ratio"] > 0 else float("nan")
    error = measured / plant.plant_gain - 1
    ok = (BANDWIDTH_LOW_HZ <= result.bandwidth_hz <= BANDWIDTH_HIGH_HZ
          and result.margin_deg >= MARGIN_LOW_DEG)
    return ok, ("operating kp %d/2^%d ki %d/2^%d, acquisition kp %d/2^%d ki %d/2^%d, ratio %.4f, "
                "loop gain measured %.4f against %.4f at fine %.1f (error %+.1f %%), operating loop "
                "%.2f MHz and %.1f deg (limits %.1f to %.1f MHz, %.0f deg)"
                % (values["kp_mant"], values["kp_shift"], values["ki_mant"], values["ki_shift"],
                   values["acquire_kp_mant"], values["acquire_kp_shift"], values["acquire_ki_mant"],
                   values["acquire_ki_shift"], values["ratio"], measured, plant.plant_gain, fine,
                   error * 100, result.bandwidth_hz / 1e6, result.margin_deg, BANDWIDTH_LOW_HZ / 1e6,
                   BANDWIDTH_HIGH_HZ / 1e6, MARGIN_LOW_DEG))


def carry_temperature(parameters, description, ref_hz, fine):
    """Band and temperature, nearest 25 C, at which the reference sits at a fine code"""
    plant = ControllerPlant.from_description(description, ref_hz, 32, 128)
    target = ref_hz * DIVIDE
    best = None
    for band in parameters.bands.bands:
        def miss(t):
            return plant.dco_frequency(band, fine, t) - target
        low, high = -40.0, 125.0
        if np.sign(miss(low)) == np.sign(miss(high)):
            continue
        for _ in range(50):
            middle = (low + high) / 2
            if np.sign(miss(middle)) == np.sign(miss(low)):
                low = middle
            else:
                high = middle
        if best is None or abs(low - DRIFT_START) < abs(best[1] - DRIFT_START):
            best = (band, low)
    if best is None:
        raise ParameterError("no band holds %.4g Hz at fine %d between -40 and 125 C" % (target, fine))
    return best


def draws(number, count=8):
    """Restart delay indices of a case, drawn with a fixed seed"""
    return np.random.default_rng(100 + number).integers(0, 16, count).tolist()


def codes_per_degree(parameters):
    """Fine codes a degree that hold the frequency near 4.8 GHz"""
    point = parameters.point(4.8e9)
    plant = Plant.from_parameters(parameters, 300e6, point.coarse, point.fine)
    move = abs(plant.dco_frequency(point.coarse, point.fine, 85.0)
               - plant.dco_frequency(point.coarse, point.fine, -15.0)) / 100.0
    return move / point.fine_gain_hz


def drift_swing(parameters):
    """Top and bottom temperatures of a ramp from 25 C that moves the fine code 140 codes up, then 200 down.

    From a centred code, 140 codes carry it past 7/8 of the range, and from
    the code after an upward switch 200 codes carry it below 1/8. The ramp
    stays within the measured -40 to 125 C.
    """
    per_degree = codes_per_degree(parameters)
    top = min(DRIFT_START + DRIFT_UP_CODES / per_degree, 125.0)
    return top, max(top - DRIFT_DOWN_CODES / per_degree, -40.0)


def reference_for(parameters, band, fine, temperature):
    plant = Plant.from_parameters(parameters, 300e6, band, fine)
    return plant.dco_frequency(band, fine, temperature) / DIVIDE


# Judges, each returning its verdict and its figures

def quiet(record, name, start=0, stop=None):
    return not np.any(column(record, name)[start:stop] == 1)


def judge_cold(record):
    ok, figures = judge_lock(record)
    calibrated, loop_figures = operating_loop(record)
    return ok and calibrated, figures + "; " + loop_figures


def judge_lock(record):
    took = controller.lock_time(record)
    ordered = controller.lock_order(record)
    first = int(np.argmax(column(record, "lock") == 1)) if took is not None else None
    held = took is not None and bool(np.all(column(record, "lock")[first:] == 1))
    clean = quiet(record, "lol") and quiet(record, "cal_fail")
    worst = controller.peak_error(record, first) if took is not None else float("nan")
    ok = took is not None and took <= LOCK_LIMIT_S and ordered and held and clean
    figures = ("lock %.3f us after release, band %d fine %d, lock only after calibration and "
               "learning %s, held %s, lol or cal_fail %s, largest error %.1f ps over %d held cycles"
               % ((took or float("nan")) * 1e6, column(record, "coarse")[-1],
                  column(record, "fine")[-1], "yes" if ordered else "no", "yes" if held else "no",
                  "no" if clean else "yes", worst * 1e12, HELD))
    return ok, figures


def judge_cal_fail(record):
    flag = column(record, "cal_fail")
    raised = bool(np.any(flag == 1))
    tail = slice(-50, None)
    parked = (np.all(column(record, "coarse")[tail] == controller.RESET_BAND)
              and np.all(column(record, "fine")[tail] == controller.RESET_FINE)
              and np.all(column(record, "dco_en")[tail] == 1))
    never = quiet(record, "lock")
    state = record["reads"]["state"][-1]
    ok = raised and parked and never and state in (3, 4)
    figures = ("cal_fail %s after %d cycles, band %d fine %d dco_en %d at the end, lock %s, STATE %d"
               % ("raised" if raised else "not raised", int(np.argmax(flag == 1)) if raised else -1,
                  column(record, "coarse")[-1], column(record, "fine")[-1],
                  column(record, "dco_en")[-1], "low throughout" if never else "raised", state))
    return ok, figures


def judge_drift(record):
    start = mark_cycle(record, "ramp")
    coarse = column(record, "coarse")[start:]
    fine = column(record, "fine")[start:]
    steps = np.diff(coarse)
    ups, downs = int(np.sum(steps > 0)), int(np.sum(steps < 0))
    worst = controller.peak_error(record, start)
    lol = controller.rises(record, "lol", start)
    kept = bool(np.all(column(record, "lock")[start:] == 1))
    ok = ups >= 1 and downs >= 1 and lol == 0 and kept and worst <= DRIFT_LIMIT_S
    figures = ("%d band moves up and %d down (bands %d to %d), fine %d to %d, lol rises %d, "
               "lock kept %s, peak error %.2f ps (limit 20 ps)"
               % (ups, downs, coarse.min(), coarse.max(), fine.min(), fine.max(), lol,
                  "yes" if kept else "no", worst * 1e12))
    return ok, figures


def judge_end_band(record):
    took = controller.lock_time(record)
    start = mark_cycle(record, "ramp")
    first = int(np.argmax(column(record, "lock") == 1))
    coarse = column(record, "coarse")[first:]
    up, down = record["probes"]["step_up"][0], record["probes"]["step_down"][0]
    nominal = controller.RESET_BAND_STEP * 256
    status = record["reads"]["status"][-1]
    held = bool(np.all(coarse == 63))
    kept = bool(np.all(column(record, "lock")[first:] == 1)) and quiet(record, "lol")
    ordered = controller.lock_order(record) and quiet(record, "cal_fail")
    ok = (took is not None and took <= LOCK_LIMIT_S and held and up == nominal and down != nominal
          and bool(status & 0x02) and kept and ordered and column(record, "fine")[start:].max() > 224)
    figures = ("lock %.3f us in band %d, after calibration and learning without cal_fail %s, steps up "
               "%.2f (nominal %.0f) and down %.2f, band held at 63 %s with fine up to %d, STATUS %02x "
               "(limit bit %d), lock kept %s"
               % ((took or float("nan")) * 1e6, coarse[0], "yes" if ordered else "no", up / 256,
                  nominal / 256, down / 256, "yes" if held else "no",
                  column(record, "fine")[start:].max(), status, (status >> 1) & 1,
                  "yes" if kept else "no"))
    return ok, figures


def judge_neighbour_off(record):
    took = controller.lock_time(record)
    start = mark_cycle(record, "ramp")
    coarse = column(record, "coarse")[start:]
    steps = np.diff(coarse)
    downs = int(np.sum(steps < 0))
    up, down = record["probes"]["step_up"][0], record["probes"]["step_down"][0]
    nominal = controller.RESET_BAND_STEP * 256
    worst = controller.peak_error(record, start)
    lol = controller.rises(record, "lol", start)
    kept = bool(np.all(column(record, "lock")[start:] == 1))
    ordered = controller.lock_order(record) and quiet(record, "cal_fail")
    ok = (took is not None and took <= LOCK_LIMIT_S and ordered and down == nominal and up != nominal
          and downs >= 1 and lol == 0 and kept and worst <= DRIFT_LIMIT_S)
    figures = ("lock %.3f us in band %d, after calibration and learning without cal_fail %s, steps up "
               "%.2f and down %.2f (nominal %.0f), %d band moves down (bands %d to %d), lol rises %d, "
               "lock kept %s, peak error %.2f ps (limit 20 ps)"
               % ((took or float("nan")) * 1e6, coarse[0], "yes" if ordered else "no", up / 256,
                  down / 256, nominal / 256, downs, coarse.min(), coarse.max(), lol,
                  "yes" if kept else "no", worst * 1e12))
    return ok, figures


def judge_reset(record):
    first_release, second_release = record["releases"][0], record["releases"][-1]
    low = column(record, "rst_n") == 0
    low[:second_release[1] - 10] = False
    reset_values = (np.all(column(record, "lock")[low] == 0) and np.all(column(record, "dco_en")[low] == 0)
                    and np.all(column(record, "div_rst")[low] == 1)
                    and np.all(column(record, "coarse")[low] == controller.RESET_BAND)
                    and np.all(column(record, "fine")[low] == controller.RESET_FINE))
    first = controller.lock_time(record, first_release)
    again = controller.lock_time(record, second_release)
    clean = quiet(record, "lol", second_release[1]) and quiet(record, "cal_fail", second_release[1])
    ok = (len(record["releases"]) == 2 and first is not None and again is not None
          and again <= LOCK_LIMIT_S and bool(reset_values) and bool(np.any(low)) and clean
          and controller.lock_order(record, second_release[1]))
    figures = ("first lock %.3f us, reset values held while rst_n was low %s, relock %.3f us after "
               "the second release, lol or cal_fail %s"
               % ((first or float("nan")) * 1e6, "yes" if reset_values else "no",
                  (again or float("nan")) * 1e6, "no" if clean else "yes"))
    return ok, figures


def judge_loss(record):
    hit = mark_cycle(record, "hit")
    clear = mark_cycle(record, "write", -1)
    lol = column(record, "lol")
    lock = column(record, "lock")
    saturated = controller.longest_saturation(record, hit)
    rose = int(np.argmax(lol[hit:] == 1)) + hit if np.any(lol[hit:] == 1) else None
    ok = rose is not None
    relock = None
    if ok:
        after = np.nonzero(lock[rose:clear] == 1)[0]
        relock = rose + int(after[0]) if after.size else None
        latched = bool(np.all(lol[rose:clear] == 1))
        ok = (relock is not None and latched and saturated > 8 and lol[-1] == 0 and lock[-1] == 1
              and bool(np.all(lock[rose:relock] == 0)))
    ref = column(record, "ref_s")
    figures = ("TDC at a span end for %d cycles after a %.1f ns phase hit, lol %s, relock %s, "
               "lol latched until the write, lol %d and lock %d after the clear"
               % (saturated, record["hit_s"] * 1e9,
                  "%d cycles after the hit" % (rose - hit) if rose is not None else "not raised",
                  "%.3f us after lol" % ((ref[relock] - ref[rose]) * 1e6) if relock else "none",
                  lol[-1], lock[-1]))
    return ok, figures


def judge_self_test(expect_pass, expect_count):
    def judge(record):
        count = record["probes"]["count"][-1]
        status = record["reads"]["status"][-1]
        verdict = column(record, "test_pass")[-1]
        done = bool(status & 0x08)
        if expect_pass:
            ok = verdict == 1 and abs(count - SELF_TEST_COUNT) <= 1 and done
        else:
            ok = verdict == 0 and count == expect_count and done
        lol = controller.rises(record, "lol", mark_cycle(record, "write", 0))
        figures = ("div8 count %d over 256 ref cycles (expected %d +- 1), dcd_flag %s, test_pass %d, "
                   "STATUS %02x, lol rises %d" % (count, SELF_TEST_COUNT,
                                                  "raised in the window" if record["dcd"] else "low",
                                                  verdict, status, lol))
        return ok, figures
    return judge


def judge_registers(record):
    before = record["reads"]
    names = sorted(REGISTERS, key=REGISTERS.get)
    changed = [n for n in names if n not in ("REFUSALS", "STATUS", "STATE")
               and before[n][0] != before[n][1]]
    refused = before["REFUSALS"][1] - before["REFUSALS"][0]
    accepted = before["LOCK_WINDOW"][2]
    ok = not changed and refused == record["refusals_expected"] and accepted == 40
    figures = ("%d refused writes counted of %d, registers changed %s, a legal LOCK_WINDOW write "
               "then reads %d" % (refused, record["refusals_expected"], ", ".join(changed) or "none",
                                 accepted))
    return ok, figures


# Cases

def build_cases(plants):
    tt, slow, fast = plants["tt"], plants["slow"], plants["fast"]
    descriptions = {}
    for name, parameters in plants.items():
        descriptions[name], filled = controller.plant_description(parameters)
        if filled:
            raise ParameterError("plant %s lacks bands %s" % (name, filled))
    cases = []

    def add(name, plant, ref_hz, steps, judge, about, temperature=None, extra=None, restarts=None,
            description=None):
        number = len(cases)
        description = descriptions[plant] if description is None else description
        extra = dict(extra or {})
        if judge is judge_cold:
            extra["loop"] = {"plant": description, "ref_hz": ref_hz, "tdc_lsb_s": plants[plant].tdc.lsb_s,
                             "temperature": (plants[plant].temperature if temperature is None
                                             else temperature)}
        cases.append((controller.case(name, description, ref_hz, steps,
                                      draws(number) if restarts is None else restarts,
                                      temperature), judge, about, extra))

    # start cold at each plant and reference, then again with every restart at the latest delay
    for plant in ("tt", "slow", "fast"):
        for ref in (250e6, 300e6):
            add("cold_%s_%.0f" % (plant, ref / 1e6), plant, ref, cold_read(ref), judge_cold,
                "cold start of the %s plant at %.0f MHz" % (plant, ref / 1e6))
    for plant in ("tt", "slow", "fast"):
        delays = plants[plant].restart.delays_s
        latest = int(np.argmax(delays))
        for ref in (250e6, 300e6):
            add("cold_%s_%.0f_late" % (plant, ref / 1e6), plant, ref, cold_read(ref), judge_cold,
                "cold start of the %s plant at %.0f MHz, every restart %.0f ps after its ref edge"
                % (plant, ref / 1e6, delays[latest] * 1e12), restarts=[latest])

    # Lock 10 codes above the major carry at 128 of a tt plant whose fine gain dips at each
    # carry, so that triangles around the lock code would cross the dip.
    dipped = dict(descriptions["tt"], carries=CARRIES)
    for ref in (250e6, 300e6):
        band, degrees = carry_temperature(tt, dipped, ref, CARRY_FINE)
        add("cold_carry_%.0f" % (ref / 1e6), "tt", ref, cold_read(ref), judge_cold,
            "cold start of the tt plant with gain dips at the carries (%s codes lost over 4 codes), "
            "%.0f MHz at %.1f C, fine %d of band %d"
            % ("/".join("%.1f" % c[2] for c in CARRIES), ref / 1e6, degrees, CARRY_FINE, band),
            temperature=degrees, description=dipped)

    # aim the reference above band 63 at fine 255
    top = slow.bands.frequency(63, 255, slow.temperature)
    add("cal_fail", "slow", 1.06 * top / DIVIDE,
        [{"op": "reset", "cycles": 4},
         {"op": "run", "cycles": START_CYCLES, "until": "cal_fail", "after": 100},
         {"op": "read", "name": "state", "address": REGISTERS["STATE"]}],
        judge_cal_fail, "reference %.1f MHz, 6 %% above the slow plant's top of %.3f GHz"
        % (1.06 * top / DIVIDE / 1e6, top / 1e9))

    # ramp through band switches both ways at the specified rate, sized for each plant
    for plant in ("tt", "slow", "fast"):
        top, bottom = drift_swing(plants[plant])
        up_s, down_s = (top - DRIFT_START) / RAMP_RATE, (top - bottom) / RAMP_RATE
        add("drift_%s" % plant, plant, 300e6,
            cold(50) + [{"op": "ramp", "points": [[0, DRIFT_START], [up_s, top],
                                                   [up_s + down_s, bottom]]},
                        {"op": "run", "cycles": int((up_s + down_s) * 300e6) + 200}],
            judge_drift, "%s plant at 300 MHz, %.0f to %.0f to %.0f C at 165 C/ms"
            % (plant, DRIFT_START, top, bottom), temperature=DRIFT_START)

    # lock in band 63, then heat so that the fine code runs past 224
    end_temperature = 85.0
    end_ref = reference_for(slow, 63, 150, end_temperature)
    add("end_band", "slow", end_ref,
        cold(50) + [{"op": "probe", "name": "step_up", "path": "drift.step_up"},
                    {"op": "probe", "name": "step_down", "path": "drift.step_down"},
                    {"op": "ramp", "points": [[0, end_temperature], [150e-6, end_temperature + 36]]},
                    {"op": "run", "cycles": int(150e-6 * end_ref) + 200},
                    {"op": "read", "name": "status", "address": REGISTERS["STATUS"]}],
        judge_end_band, "slow plant at %.0f C, reference %.2f MHz at fine 150 of band 63, "
        "then 36 C hotter in 150 us" % (end_temperature, end_ref / 1e6),
        temperature=end_temperature)

    # lock near the top of a band, so that the lower neighbour lies off the array, then cool
    # until drift tracking moves down on the nominal step
    tt_point = tt.point(4.8e9)
    off_temperature = 85.0
    off_ref = reference_for(tt, tt_point.coarse, OFF_FINE, off_temperature)
    off_bottom = max(off_temperature - OFF_DOWN_CODES / codes_per_degree(tt), -40.0)
    off_s = (off_temperature - off_bottom) / RAMP_RATE
    add("neighbour_off", "tt", off_ref,
        cold(50) + [{"op": "probe", "name": "step_up", "path": "drift.step_up"},
                    {"op": "probe", "name": "step_down", "path": "drift.step_down"},
                    {"op": "ramp", "points": [[0, off_temperature], [off_s, off_bottom]]},
                    {"op": "run", "cycles": int(off_s * off_ref) + 200}],
        judge_neighbour_off, "tt plant at %.0f C, reference %.2f MHz at fine %d of band %d, then "
        "%.0f to %.0f C at 165 C/ms" % (off_temperature, off_ref / 1e6, OFF_FINE, tt_point.coarse,
                                         off_temperature, off_bottom),
        temperature=off_temperature)

    # pulse rst_n low in lock
    add("reset_in_operation", "tt", 300e6, cold() + cold(), judge_reset,
        "tt plant at 300 MHz, rst_n low for 4 cycles in lock")

    # hit the phase so that the TDC saturates
    hit_s = 1.5e-9
    add("loss_of_lock", "fast", 250e6,
        cold() + [{"op": "hit", "delay_s": hit_s},
                  {"op": "run", "cycles": 400, "until": "lol", "after": 0},
                  {"op": "run", "cycles": START_CYCLES, "until": "lock", "after": HELD},
                  {"op": "write", "address": REGISTERS["CONTROL"], "value": CONTROL_RUN | 0x08},
                  {"op": "run", "cycles": 20}],
        judge_loss, "fast plant at 250 MHz, fb edges moved %.1f ns late in lock" % (hit_s * 1e9),
        extra={"hit_s": hit_s})

    # run the self-test clean, with the duty-cycle flag and with spurious edges
    start = {"op": "write", "address": REGISTERS["CONTROL"], "value": CONTROL_RUN | 0x01}
    tail = [{"op": "run", "cycles": 300},
            {"op": "probe", "name": "count", "path": "test.count"},
            {"op": "read", "name": "status", "address": REGISTERS["STATUS"]}]
    add("self_test_pass", "tt", 300e6, cold(50) + [start] + tail, judge_self_test(True, 512),
        "tt plant at 300 MHz in lock", extra={"dcd": False})
    add("self_test_dcd", "tt", 300e6,
        cold(50) + [start, {"op": "run", "cycles": 60}, {"op": "dcd", "level": 1},
                    {"op": "run", "cycles": 10}, {"op": "dcd", "level": 0}] + tail,
        judge_self_test(False, 512), "tt plant at 300 MHz, dcd_flag high for 10 cycles",
        extra={"dcd": True})
    add("self_test_count", "tt", 250e6,
        cold(50) + [start, {"op": "run", "cycles": 80}, {"op": "glitch", "count": 2}] + tail,
        judge_self_test(False, 514), "tt plant at 250 MHz, two spurious div8 pulses in the window",
        extra={"dcd": False})

    # write refused values between two reads of every register
    reads = [{"op": "read", "name": name, "address": address} for name, address in REGISTERS.items()]
    refused = [(REGISTERS["BAND"], 5), (REGISTERS["REFUSALS"], 0), (REGISTERS["STATUS"], 0xff),
               (REGISTERS["STATE"], 1), (REGISTERS["KP_MANT"], 0), (REGISTERS["BAND_STEP"], 100),
               (REGISTERS["LOCK_WINDOW"], 7), (REGISTERS["FINE_PER_COUNT"], 15),
               (REGISTERS["CONTROL"], 0x20), (REGISTERS["TEST_WINDOW"], 0),
               (REGISTERS["CAL_KP_MANT"], 1), (REGISTERS["RATIO_HIGH"], 0),
               (REGISTERS["OP_KI_SHIFT"], 16), (REGISTERS["OP_KP_MANT"], 64)]
    writes = [{"op": "write", "address": a, "value": v} for a, v in refused]
    add("register_refusal", "tt", 300e6,
        cold(20) + reads + writes + reads
        + [{"op": "write", "address": REGISTERS["LOCK_WINDOW"], "value": 40},
           {"op": "read", "name": "LOCK_WINDOW", "address": REGISTERS["LOCK_WINDOW"]}],
        judge_registers, "tt plant at 300 MHz in lock, %d writes to read-only addresses or out of "
        "range (the map has no unused address)" % len(refused),
        extra={"refusals_expected": len(refused)})
    return cases


def reset_test(workdir):
    """Run the reset bench in Icarus and return its count of unknown output bits"""
    image = workdir / "reset_tb.vvp"
    sources = [str(ROOT / "rtl" / name) for name in controller.ControllerPorts.sources] + [str(RESET_BENCH)]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image)] + sources,
                           capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        raise HarnessError("the reset bench does not build: %s" % built.stderr.strip()[-400:])
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    text = ran.stdout + ran.stderr
    (workdir / "reset_tb.log").write_text(text)
    for line in text.splitlines():
        if line.startswith("reset_tb:"):
            progress(line)
    return reset_unknowns(text, ran.returncode)


def reset_unknowns(text, returncode):
    """Count of unknown output bits from the reset bench's log; a missing line or a crash fails"""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise HarnessError("the reset bench printed %d reset_unknowns lines (exit %d)"
                           % (len(found), returncode))
    unknowns = int(found[0])
    if unknowns == 0 and returncode != 0:
        raise HarnessError("the reset bench exited with %d" % returncode)
    return unknowns


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise HarnessError("not run by signoff: SIGNOFF_DIR unset")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    started = cpu()
    progress("controller rtl/sievephase_ctrl.sv in Icarus through cocotb, closed around the NumPy "
             "plant with the generated plants of %s" % PLANTS.relative_to(ROOT))

    # run the reset test
    unknowns = reset_test(workdir)
    emit("reset_unknowns", unknowns)

    # run the controller cases
    plants = controller.load_plants(PLANTS)
    for name, parameters in plants.items():
        point = parameters.point(4.8e9)
        progress("plant %s at %.0f C: %.3f to %.3f GHz, fine LSB %.2f MHz at 4.8 GHz, TDC LSB %.2f ps, "
                 "restart delays %.0f to %.0f ps" % (
                     name, parameters.temperature, parameters.bands.low.min() / 1e9,
                     parameters.bands.high.max() / 1e9, point.fine_gain_hz / 1e6,
                     parameters.tdc.lsb_s * 1e12, parameters.restart.delays_s.min() * 1e12,
                     parameters.restart.delays_s.max() * 1e12))
    cases = build_cases(plants)
    runner = controller.build_logic(workdir / "controller")
    failures = 0
    cal_fail_flagged = 0
    lock_times = []
    for job, judge, about, extra in cases:
        name = job["name"]
        progress("case %s: %s" % (name, about))
        try:
            record = controller.run_cases([job], workdir / "controller" / name, runner)[0]
            record.update(extra)
            ok, figures = judge(record)
        except (HarnessError, ParameterError, KeyError, IndexError, ValueError) as error:
            record, ok, figures = None, False, "not judged: %s" % error
        print("%s %s: %s" % ("pass" if ok else "FAIL", name, figures.replace("=", ":")), flush=True)
        failures += 0 if ok else 1
        if name == "cal_fail" and ok:
            cal_fail_flagged = 1
        if name.startswith("cold_"):
            took = None if record is None or not ok else controller.lock_time(record)
            lock_times.append(float("inf") if took is None else took)
        progress("%.1f minutes of CPU so far" % ((cpu() - started) / 60))

    emit("failures", failures)
    emit("cases", len(cases))
    emit("cal_fail_flagged", cal_fail_flagged)
    if all(np.isfinite(lock_times)):
        emit("cold_lock_us", max(lock_times) * 1e6)
    else:
        progress("a cold start failed, so cold_lock_us is not printed")
    emit("cpu_min", (cpu() - started) / 60)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HarnessError, ParameterError, OSError, subprocess.TimeoutExpired) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
