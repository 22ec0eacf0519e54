import json
from pathlib import Path

import pytest

from benches import logic
from model import coldstart, controller, drift
from model.controller import REGISTERS, TRACE, ControllerPlant, ControllerPorts
from sievephase import loopgain
from model.harness import HarnessError
from model.parameters import BandTable, ParameterError, Restart
from model.plant import Plant
from stand_ins import Handle

PLANTS = Path(__file__).resolve().parent / "cases" / "controller_plants.json"
PS = 1e-12


def record(lock, states=None, lol=None, coarse=None, period=4e-9, release=(1e-9, 0), edges=None):
    """A record of the controller run's form, with one ref edge a period from t = 0"""
    n = len(lock)
    trace = {name: [0] * n for name in TRACE}
    trace["ref_s"] = [k * period for k in range(n)]
    trace["lock"] = list(lock)
    trace["lol"] = [0] * n if lol is None else list(lol)
    trace["coarse"] = [32] * n if coarse is None else list(coarse)
    trace["address"] = [REGISTERS["STATE"]] * n
    # read data after edge k + 1 holds the state that edge k set
    trace["rdata"] = [0] + list(states[:-1]) if states is not None else [0] * n
    cycles, errors, codes = edges if edges is not None else ([], [], [])
    return {"name": "test", "trace": trace, "releases": [list(release)], "marks": [],
            "edges": {"cycle": list(cycles), "error_s": list(errors), "code": list(codes)}}


# Ports and plant

class Dut:
    def __init__(self, known=True):
        for name in ControllerPorts.inputs:
            setattr(self, name, Handle())
        for name in ControllerPorts.outputs:
            setattr(self, name, Handle("00000101" if known else "00000x01"))


def test_ports_drive_only_what_changed_and_read_every_output():
    print("driving the controller's inputs twice on a stand-in handle set")
    ports = ControllerPorts()
    dut = Dut()
    signals = ports.idle()
    ports.drive(dut, signals)
    assert dut.reg_addr.value == REGISTERS["STATE"]
    assert dut.tdc.value == 0x00FF
    dut.ref_clk.value = "untouched"
    ports.drive(dut, signals)
    assert dut.ref_clk.value == "untouched"
    signals["ref_clk"] = 1
    ports.drive(dut, signals)
    assert dut.ref_clk.value == 1
    values = ports.read(dut)
    assert set(values) == set(ControllerPorts.outputs) and values["coarse"] == 5
    with pytest.raises(HarnessError):
        ports.read(Dut(known=False))


def test_controller_plant_matches_the_model_plant_over_temperature():
    parameters = controller.load_plants(PLANTS)["tt"]
    description, filled = controller.plant_description(parameters)
    assert filled == []
    fast = ControllerPlant.from_description(description, 300e6, 47, 104)
    model = Plant.from_description(description, 300e6, 47, 104)
    for band, fine, temperature in ((47, 104, 25.0), (0, 0, -40.0), (63, 255, 125.0), (40, 17, 61.3)):
        assert fast.dco_frequency(band, fine, temperature) == pytest.approx(
            model.dco_frequency(band, fine, temperature), rel=1e-13)
    # the DCO runs slower when hot
    assert fast.dco_frequency(47, 104, 100.0) < fast.dco_frequency(47, 104, 0.0)
    with pytest.raises(ParameterError):
        fast.dco_frequency(47, 104, 130.0)


def test_hold_and_shift():
    parameters = controller.load_plants(PLANTS)["tt"]
    description, _ = controller.plant_description(parameters)
    plant = ControllerPlant.from_description(description, 300e6, 32, 128)
    plant.hold(47, 104, 0.0)
    assert plant.frequency == pytest.approx(parameters.points[1].frequency_hz, rel=1e-12)
    first = plant.restart(10e-9, 0)
    assert first == pytest.approx(10e-9 + parameters.restart.delays_s[0], abs=1e-18)
    assert plant.advance() == pytest.approx(first, abs=1e-18)
    plain = plant.next_div8()
    plant.shift(first + 1e-12, 50e-12)
    assert plant.next_div8() - plain == pytest.approx(50e-12, abs=1e-18)


def test_complete_bands_keeps_the_measured_and_fits_the_rest():
    parameters = controller.load_plants(PLANTS)["tt"]
    whole = parameters.bands
    chosen = [20, 21, 22, 36, 37, 38, 39, 40]
    rows = [whole.row(b) for b in chosen]
    part = BandTable(chosen, whole.temperatures, whole.low[rows], whole.high[rows])
    filled_table, filled = controller.complete_bands(part)
    assert len(filled) == 64 - len(chosen) and 0 in filled and 38 not in filled
    assert filled_table.frequency(38, 100, 25.0) == whole.frequency(38, 100, 25.0)
    lows = [filled_table.frequency(b, 0, 25.0) for b in range(64)]
    assert all(b > a for a, b in zip(lows, lows[1:]))
    # the generated bands are close to a straight line in period, so the fit lands within 3 %
    assert filled_table.frequency(0, 0, 25.0) == pytest.approx(whole.frequency(0, 0, 25.0), rel=0.03)
    with pytest.raises(ParameterError):
        controller.complete_bands(BandTable([5], whole.temperatures, whole.low[[5]], whole.high[[5]]))
    falling = BandTable([1, 2], whole.temperatures, whole.low[[2, 1]], whole.high[[2, 1]])
    with pytest.raises(ParameterError):
        controller.complete_bands(falling)


def test_a_plant_without_its_restart_spread_is_refused():
    parameters = controller.load_plants(PLANTS)["slow"]
    parameters.restart = None
    with pytest.raises(ParameterError):
        controller.plant_description(parameters)


# Results file

def write_results(path, text):
    path.write_text(text)
    return path


def test_read_results_refuses_missing_garbled_and_short_files(tmp_path):
    good = record([0, 1])
    path = tmp_path / "results.json"
    with pytest.raises(HarnessError):
        controller.read_results(path, ["test"])
    write_results(path, '[{"name": "test", "trace": ')
    with pytest.raises(HarnessError):
        controller.read_results(path, ["test"])
    write_results(path, json.dumps([good]))
    assert controller.read_results(path, ["test"])[0]["name"] == "test"
    with pytest.raises(HarnessError):
        controller.read_results(path, ["test", "other"])
    with pytest.raises(HarnessError):
        controller.read_results(path, ["other"])
    broken = dict(good, trace={k: v for k, v in good["trace"].items() if k != "lock"})
    write_results(path, json.dumps([broken]))
    with pytest.raises(HarnessError):
        controller.read_results(path, ["test"])
    uneven = json.loads(json.dumps(good))
    uneven["trace"]["lock"].append(1)
    write_results(path, json.dumps([uneven]))
    with pytest.raises(HarnessError):
        controller.read_results(path, ["test"])


# Measurements

def test_lock_time_from_a_known_record():
    print("lock rises at cycle 5, 20 ns, after a release at 1 ns")
    known = record([0, 0, 0, 0, 0, 1, 1], release=(1e-9, 1))
    assert controller.lock_time(known) == pytest.approx(19e-9)
    # a lock before the release does not count
    early = record([1, 1, 0, 0, 0, 1, 1], release=(9e-9, 3))
    assert controller.lock_time(early) == pytest.approx(11e-9)
    assert controller.lock_time(record([0, 0, 0])) is None
    bare = record([0, 1])
    bare["releases"] = []
    with pytest.raises(HarnessError):
        controller.lock_time(bare)


def test_lock_order_needs_calibration_learning_and_return_first():
    sequence = [0, 2, 7, 8, 9, 10, 11, 12, 13, 14, 14, 14]
    lock = [0] * 9 + [1, 1, 1]
    assert controller.lock_order(record(lock, sequence))
    # lock one cycle into the final window
    assert not controller.lock_order(record([0] * 8 + [1] * 4, sequence))
    # no calibration
    assert not controller.lock_order(record(lock, [0, 2, 7, 7, 9, 10, 11, 12, 13, 14, 14, 14]))
    # calibration in a neighbour band during the learning
    assert controller.lock_order(record(lock, [0, 7, 15, 10, 11, 8, 9, 12, 13, 14, 14, 14]))
    # calibration after the return
    assert not controller.lock_order(record(lock, [0, 2, 7, 10, 11, 12, 8, 9, 13, 14, 14, 14]))
    assert not controller.lock_order(record([0] * 12, sequence))


def calibration_reads(**changes):
    reads = {"CAL_KP_MANT": 44, "CAL_KP_SHIFT": 7, "CAL_KI_MANT": 59, "CAL_KI_SHIFT": 12,
             "ACQ_KP_MANT": 39, "ACQ_KP_SHIFT": 6, "ACQ_KI_MANT": 40, "ACQ_KI_SHIFT": 10,
             "RATIO_LOW": 0x4d, "RATIO_HIGH": 0x04, "STEP_UP": 84, "STEP_DOWN": 86}
    reads.update(changes)
    return reads


def test_calibration_values_read_both_pairs_ratio_and_steps():
    print("decoding a synthetic set of calibration reads")
    values = controller.calibration_values(calibration_reads())
    assert (values["kp_mant"], values["kp_shift"], values["ki_mant"], values["ki_shift"]) == (44, 7, 59, 12)
    assert (values["acquire_kp_mant"], values["acquire_kp_shift"], values["acquire_ki_mant"],
            values["acquire_ki_shift"]) == (39, 6, 40, 10)
    assert values["kp"] == pytest.approx(44 / 128) and values["ki"] == pytest.approx(59 / 4096)
    # 0x44d is 1101, ratio 1.0752; low and high bytes swapped would give 77.0
    assert values["ratio"] == pytest.approx(1101 / 1024)
    assert (values["step_up"], values["step_down"]) == (84, 86)
    swapped = controller.calibration_values(calibration_reads(STEP_UP=86, STEP_DOWN=84))
    assert (swapped["step_up"], swapped["step_down"]) == (86, 84)
    assert controller.calibration_values(calibration_reads(RATIO_LOW=0, RATIO_HIGH=0))["ratio"] == 0.0


def test_calibration_values_refuse_a_missing_or_garbled_read():
    for name in ("CAL_KI_SHIFT", "RATIO_HIGH", "STEP_DOWN"):
        reads = calibration_reads()
        del reads[name]
        with pytest.raises(HarnessError):
            controller.calibration_values(reads)
    with pytest.raises(HarnessError):
        controller.calibration_values(calibration_reads(CAL_KP_MANT=256))
    with pytest.raises(HarnessError):
        controller.calibration_values(calibration_reads(RATIO_LOW="x"))


def test_states_move_one_cycle_earlier_and_skip_other_addresses():
    rec = record([0] * 4, [5, 6, 7, 8])
    assert list(controller.states(rec)) == [5, 6, 7, -1]
    rec["trace"]["address"][2] = REGISTERS["STATUS"]
    assert list(controller.states(rec)) == [5, -1, 7, -1]


def test_peak_error_in_both_orders_and_over_a_range():
    cycles = [0, 1, 2, 3]
    for errors in ([1 * PS, -5 * PS, 3 * PS, 30 * PS], [-1 * PS, 5 * PS, -3 * PS, -30 * PS]):
        rec = record([0] * 4, edges=(cycles, errors, [8] * 4))
        assert controller.peak_error(rec, 0, 3) == pytest.approx(5 * PS)
        assert controller.peak_error(rec, 2, 3) == pytest.approx(3 * PS)
        assert controller.peak_error(rec) == pytest.approx(30 * PS)
    with pytest.raises(HarnessError):
        controller.peak_error(rec, 10)


def test_rises_and_saturation_runs():
    rec = record([0, 1, 1, 0, 1, 0], edges=([0] * 10, [0.0] * 10, [8, 16, 16, 16, 8, 0, 0, 0, 0, 9]))
    assert controller.rises(rec, "lock") == 2
    assert controller.rises(rec, "lock", 2) == 1
    assert controller.longest_saturation(rec) == 4
    rec["edges"]["code"] = rec["edges"]["code"][::-1]
    assert controller.longest_saturation(rec) == 4


def test_cold_start_worst_in_both_orders_and_a_start_that_never_locked():
    for times in ([3.1e-6, 3.6e-6, 2.9e-6], [3.6e-6, 2.9e-6, 3.1e-6]):
        result = coldstart.ColdStart(ref_hz=250e6, lock_s=list(times), ordered=[True] * 3, run_s=6.4e-6)
        assert result.worst_s == pytest.approx(3.6e-6)
        assert result.locked
    result = coldstart.ColdStart(ref_hz=250e6, lock_s=[3.1e-6, None], ordered=[True, True], run_s=6.4e-6)
    assert result.worst_s == pytest.approx(6.4e-6) and not result.locked
    early = coldstart.ColdStart(ref_hz=250e6, lock_s=[3.1e-6, 2.5e-6], ordered=[True, False], run_s=6.4e-6)
    assert early.worst_s == pytest.approx(6.4e-6) and not early.locked
    with pytest.raises(ParameterError):
        _ = coldstart.ColdStart(ref_hz=250e6).worst_s


def test_spread_indices_run_both_ends_and_the_middle():
    delays = Restart(delays_s=[90e-12, 20e-12, 230e-12, 150e-12]).delays_s
    order = coldstart.spread_indices(delays)
    assert order[0] == 1 and order[-1] == 2 and len(order) == 4
    with pytest.raises(ParameterError):
        coldstart.spread_indices([20e-12, 30e-12])


def test_ramp_figures_start_at_the_first_lock():
    lock = [0, 0, 1, 1, 1, 1, 1, 1]
    coarse = [32, 20, 38, 38, 39, 40, 39, 39]
    lol = [0, 0, 0, 0, 1, 1, 0, 1]
    cycles = list(range(8))
    errors = [900 * PS, 40 * PS, 2 * PS, -12 * PS, 7 * PS, 3 * PS, 1 * PS, 0.0]
    ramp = drift.measure(record(lock, lol=lol, coarse=coarse, release=(0.0, 0),
                                edges=(cycles, errors, [8] * 8)))
    assert ramp.peak_error_s == pytest.approx(12 * PS)
    assert ramp.lol_flags == 2
    assert (ramp.moves_up, ramp.moves_down) == (2, 1)
    assert ramp.bands == (38, 40) and ramp.lock_kept
    with pytest.raises(ParameterError):
        drift.measure(record([0] * 8))


def neighbour_off_record(up, down, coarse_tail, errors):
    """Lock at cycle 9 in band 47, the ramp marked at cycle 10"""
    states = [0, 2, 7, 8, 9, 10, 11, 12, 13] + [14] * 7
    lock = [0] * 9 + [1] * 7
    cycles = list(range(9, 16))
    rec = record(lock, states, coarse=[32] * 9 + list(coarse_tail), release=(1e-9, 0),
                 edges=(cycles, errors, [8] * 7))
    rec["marks"] = [["ramp", 10]]
    rec["probes"] = {"step_up": [up], "step_down": [down]}
    return rec


def test_neighbour_off_judge_needs_the_nominal_step_down_and_a_clean_switch():
    print("judging a lock with the lower neighbour skipped and one band move down")
    nominal = controller.RESET_BAND_STEP * 256
    moved = [47, 47, 47, 46, 46, 46, 46]
    calm = [25 * PS, 4 * PS, -6 * PS, 9 * PS, -3 * PS, 2 * PS, 1 * PS]
    assert logic.judge_neighbour_off(neighbour_off_record(80 * 256, nominal, moved, calm))[0]
    # steps the wrong way round, no move down, a 25 ps error after the ramp began
    assert not logic.judge_neighbour_off(neighbour_off_record(nominal, 80 * 256, moved, calm))[0]
    assert not logic.judge_neighbour_off(neighbour_off_record(80 * 256, nominal, [47] * 7, calm))[0]
    assert not logic.judge_neighbour_off(neighbour_off_record(80 * 256, nominal, moved,
                                                              calm[:4] + [25 * PS] + calm[5:]))[0]
    bare = neighbour_off_record(80 * 256, nominal, moved, calm)
    del bare["probes"]["step_down"]
    with pytest.raises(KeyError):
        logic.judge_neighbour_off(bare)


def test_codes_per_degree_of_the_tt_plant():
    # 5e-4 of 4.8 GHz a degree over a fine LSB of 1.2 MHz
    tt = controller.load_plants(PLANTS)["tt"]
    assert logic.codes_per_degree(tt) == pytest.approx(2.0, rel=0.01)


def test_carry_dip_lowers_the_fine_gain_only_around_the_carry():
    print("fine gain of the tt plant with a dip of 3 codes over 4 at the carry of 128")
    parameters = controller.load_plants(PLANTS)["tt"]
    description, _ = controller.plant_description(parameters)
    band, temperature = parameters.point(4.8e9).coarse, parameters.temperature
    plain = logic.true_gain(description, 300e6, band, 100.0, temperature)
    assert plain == pytest.approx(parameters.bands.fine_gain(band, 100, temperature), rel=0.01)
    dipped = dict(description, carries=[[128, 4, 3.0]])
    assert logic.true_gain(dipped, 300e6, band, 100.0, temperature) == pytest.approx(plain, rel=1e-9)
    plain_carry = logic.true_gain(description, 300e6, band, 128.0, temperature)
    assert logic.true_gain(dipped, 300e6, band, 128.0, temperature) == pytest.approx(0.25 * plain_carry,
                                                                                    rel=0.01)
    plant = ControllerPlant.from_description(dipped, 300e6, band, 128)
    assert plant.effective_code(126.0) == 126.0 and plant.effective_code(131.0) == 128.0
    with pytest.raises(ParameterError):
        ControllerPlant.from_description(dict(description, carries=[[128, 4, 4.0]]), 300e6, band, 128)


def operating_record(parameters, ref_hz, scale, fine=150.0, drop=None):
    """A locked record whose reads hold the operating pair scaled by scale over an exact calibration"""
    description, _ = controller.plant_description(parameters)
    band = parameters.point(4.8e9).coarse
    gain_hz = logic.true_gain(description, ref_hz, band, fine, parameters.temperature)
    exact = (controller.RESET_LOOP_GAIN / 256) / (gain_hz / (16 * ref_hz ** 2 * parameters.tdc.lsb_s))
    kp, ki = loopgain.quantise(41 / 2 ** 7 * exact * scale), loopgain.quantise(55 / 2 ** 12 * exact * scale)
    raw = round(exact * 1024)
    bytes_ = {"CAL_KP_MANT": kp[0], "CAL_KP_SHIFT": kp[1], "CAL_KI_MANT": ki[0], "CAL_KI_SHIFT": ki[1],
              "ACQ_KP_MANT": 36, "ACQ_KP_SHIFT": 6, "ACQ_KI_MANT": 37, "ACQ_KI_SHIFT": 10,
              "RATIO_LOW": raw & 0xff, "RATIO_HIGH": raw >> 8, "STEP_UP": 85, "STEP_DOWN": 85}
    if drop:
        del bytes_[drop]
    rec = record([0, 0, 1, 1], coarse=[band] * 4)
    rec["trace"]["fine"] = [128, 128, int(fine), int(fine)]
    rec["reads"] = {name: [value] for name, value in bytes_.items()}
    rec["loop"] = {"plant": description, "ref_hz": ref_hz, "tdc_lsb_s": parameters.tdc.lsb_s,
                   "temperature": parameters.temperature}
    return rec


def test_operating_loop_judges_the_calibrated_pair_on_the_true_gain():
    print("operating loops of the tt plant at an exact calibration, and at half and double the gains")
    parameters = controller.load_plants(PLANTS)["tt"]
    for ref_hz, low, high in ((250e6, 6.8e6, 7.2e6), (300e6, 8.2e6, 8.6e6)):
        ok, figures = logic.operating_loop(operating_record(parameters, ref_hz, 1.0))
        assert ok, figures
        bandwidth = float(figures.split("operating loop ")[1].split(" MHz")[0]) * 1e6
        assert low <= bandwidth <= high
        assert "error +0.0 %" in figures or "error -0.0 %" in figures
        assert not logic.operating_loop(operating_record(parameters, ref_hz, 0.5))[0]
        assert not logic.operating_loop(operating_record(parameters, ref_hz, 2.0))[0]
    for name in ("CAL_KI_MANT", "RATIO_LOW"):
        with pytest.raises(HarnessError):
            logic.operating_loop(operating_record(parameters, 300e6, 1.0, drop=name))


def test_reset_unknowns_from_the_log():
    assert logic.reset_unknowns("reset_tb: x\nreset_unknowns = 0\n", 0) == 0
    assert logic.reset_unknowns("reset_unknowns = 3\n", 1) == 3
    with pytest.raises(HarnessError):
        logic.reset_unknowns("reset_tb: 1 passed\n", 0)
    with pytest.raises(HarnessError):
        logic.reset_unknowns("reset_unknowns = 0\n", 139)
    with pytest.raises(HarnessError):
        logic.reset_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n", 0)


# The shipped controller in Icarus

def test_cold_start_of_the_shipped_controller(tmp_path):
    print("cold start of rtl/sievephase_ctrl.sv around the tt plant at 300 MHz")
    parameters = controller.load_plants(PLANTS)["tt"]
    description, _ = controller.plant_description(parameters)
    steps = [{"op": "reset", "cycles": 4},
             {"op": "run", "cycles": 1500, "until": "lock", "after": 10},
             {"op": "read", "name": "status", "address": REGISTERS["STATUS"]},
             {"op": "read", "name": "band", "address": REGISTERS["BAND"]},
             {"op": "run", "cycles": 3}]
    result = controller.run_cases([controller.case("cold", description, 300e6, steps, [15, 0])],
                                  tmp_path)[0]
    # the reads in lock show up as other addresses, never as states
    assert result["reads"]["status"] == [0x81] and result["reads"]["band"] == [parameters.points[1].coarse]
    seen = controller.states(result)
    assert seen[seen >= 0][-1] == controller.STATE_OPERATE and max(seen) <= controller.STATE_PLACE
    took = controller.lock_time(result)
    assert took is not None and took < 4e-6
    assert controller.lock_order(result)
    # the divider starts twice: at the DCO enable and after the search
    delays = parameters.restart.delays_s
    assert len(result["restarts"]) == 2
    for (release, index, first), wanted in zip(result["restarts"], (15, 0)):
        assert index == wanted
        assert first - release == pytest.approx(delays[index], abs=1e-15)
    # no fb edge before the first restart
    release_cycle = result["releases"][0][1]
    enable = next(k for k, v in enumerate(result["trace"]["div_rst"]) if v == 0 and k > release_cycle)
    assert min(result["edges"]["cycle"]) >= enable
    assert result["trace"]["coarse"][-1] == parameters.points[1].coarse


def test_operating_writes_go_to_the_operating_pair_in_order():
    steps = controller.operating_writes(250e6)
    assert steps[0] == {"op": "run", "cycles": controller.WRITE_AFTER_RELEASE}
    assert controller.WRITE_AFTER_RELEASE >= 3
    writes = steps[1:]
    assert [w["op"] for w in writes] == ["write"] * 4
    assert [w["address"] for w in writes] == [0x10, 0x11, 0x12, 0x13]
    assert tuple(w["value"] for w in writes) == loopgain.operating_pair(250e6)
    assert writes != controller.operating_writes(300e6)


def test_cold_read_writes_the_pair_between_reset_and_run():
    steps = logic.cold_read(300e6)
    assert steps[0]["op"] == "reset"
    assert steps[1:6] == controller.operating_writes(300e6)
    assert steps[6]["op"] == "run" and steps[6]["until"] == "lock"
