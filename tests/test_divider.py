import math

import numpy as np
import pytest

from sievephase import divider as measure
from sievephase.waveform import MeasurementError


def clock(freq, t_stop, step=1e-12, amplitude=0.25, delay=0.0):
    """Differential sine clock, rising through zero at delay + k / freq"""
    t = np.arange(0.0, t_stop, step)
    return t, amplitude * np.sin(2 * math.pi * freq * (t - delay))


def divided_edges(input_edges, ratio, first=0, skip=()):
    """Output edges that follow every ratio-th input edge by 10 ps"""
    edges = [edge + 10e-12 for k, edge in enumerate(input_edges[first:]) if k % ratio == 0]
    return np.array([edge for k, edge in enumerate(edges) if k not in skip])


def test_clean_rising_finds_each_edge_once():
    print("clean_rising on a 4.8 GHz sine")
    t, v = clock(4.8e9, 5e-9, delay=0.1e-9)
    edges = measure.clean_rising(t, v, 0.0, 0.05)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / 4.8e9), rel=1e-4)
    assert edges[0] == pytest.approx(0.1e-9, abs=0.5e-12)


def test_clean_rising_ignores_ripple_inside_the_band():
    print("ripple of 20 mV around zero gives no edge with 30 mV hysteresis")
    t, ripple = clock(20e9, 2e-9, amplitude=0.02)
    assert measure.clean_rising(t, ripple - 0.1, 0.0, 0.03).size == 0
    assert measure.clean_rising(t, ripple, 0.0, 0.03).size == 0
    assert measure.clean_rising(t, ripple, 0.0, 0.01).size > 10


def test_clean_rising_rejects_garbled_input():
    t, v = clock(1e9, 2e-9)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.clean_rising(t, v, 0.0, 0.05)
    with pytest.raises(MeasurementError):
        measure.clean_rising(t[:-1], v, 0.0, 0.05)


def test_count_errors_is_zero_for_a_true_divide_by_8():
    print("divide-by-8 against 200 input edges")
    inputs = np.arange(200) * 208.3e-12
    outputs = divided_edges(inputs, 8)
    assert measure.count_errors(inputs, outputs, 8, 1e-9, 40e-9) == 0
    assert measure.count_errors(inputs, outputs, 16, 1e-9, 40e-9) > 0


def test_count_errors_counts_a_divide_by_7_and_a_divide_by_9():
    inputs = np.arange(200) * 208.3e-12
    for ratio in (7, 9):
        outputs = divided_edges(inputs, ratio)
        counts = measure.period_counts(inputs, outputs, 1e-9, 40e-9)
        assert set(counts) == {ratio}
        assert measure.count_errors(inputs, outputs, 8, 1e-9, 40e-9) == len(counts)


def test_count_errors_counts_a_missed_output_edge():
    print("one output edge dropped in the window")
    inputs = np.arange(200) * 208.3e-12
    outputs = divided_edges(inputs, 8, skip=(10,))
    # the two periods around the gap merge into one period of 16
    assert measure.count_errors(inputs, outputs, 8, 1e-9, 40e-9) == 1


def test_count_errors_counts_a_stopped_output_throughout():
    inputs = np.arange(200) * 208.3e-12
    assert measure.count_errors(inputs, np.array([]), 8, 0.0, 40e-9) == 24
    outputs = divided_edges(inputs, 8)
    stopped = outputs[outputs < 20e-9]
    assert measure.count_errors(inputs, stopped, 8, 0.0, 40e-9) >= 11


def test_count_errors_fails_on_garbled_edges():
    inputs = np.arange(200) * 208.3e-12
    outputs = divided_edges(inputs, 8)
    broken = outputs.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.count_errors(inputs, broken, 8, 1e-9, 40e-9)
    with pytest.raises(MeasurementError):
        measure.count_errors(inputs[::-1], outputs, 8, 1e-9, 40e-9)


def test_count_errors_fails_on_too_short_a_window():
    inputs = np.arange(10) * 208.3e-12
    with pytest.raises(MeasurementError):
        measure.count_errors(inputs, divided_edges(inputs, 8), 8, 0.0, 2e-9)


def test_divides_tells_two_from_one_and_three():
    inputs = np.arange(100) * 100e-12
    assert measure.divides(inputs, divided_edges(inputs, 2), 2, 1e-9, 9e-9, 20)
    assert not measure.divides(inputs, divided_edges(inputs, 1), 2, 1e-9, 9e-9, 20)
    assert not measure.divides(inputs, divided_edges(inputs, 3), 2, 1e-9, 9e-9, 20)
    assert not measure.divides(inputs, divided_edges(inputs, 2), 2, 1e-9, 9e-9, 60)


def test_period_swings_reads_the_amplitude():
    t, v = clock(2.4e9, 4e-9, amplitude=0.2)
    edges = measure.clean_rising(t, v, 0.0, 0.05)
    assert measure.period_swings(t, v, edges) == pytest.approx(np.full(edges.size - 1, 0.4), rel=1e-3)


def test_restart_edges_counts_from_release_to_first_output():
    print("first fb edge after the fourth input edge")
    inputs = 0.05e-9 + np.arange(60) * 208.3e-12
    release = 1.0e-9
    after = inputs[inputs > release]
    outputs = divided_edges(after, 16, first=3)
    assert measure.restart_edges(inputs, outputs, release) == 4
    assert measure.restart_edges(inputs, divided_edges(after, 16, first=0), release) == 1
    with pytest.raises(MeasurementError):
        measure.restart_edges(inputs, outputs[outputs < release], release)


def test_search_highest_brackets_a_known_limit():
    calls = []

    def passes(freq):
        calls.append(freq)
        return freq <= 7.3

    found = measure.search_highest(passes, 4.8, 15.0, 0.05, 12)
    assert 7.25 <= found <= 7.3
    assert len(calls) <= 14
    assert measure.search_highest(lambda f: True, 4.8, 15.0, 0.05, 12) == 15.0


def test_search_lowest_brackets_a_known_limit():
    found = measure.search_lowest(lambda f: f >= 2.2, 1.0, 4.8, 0.05, 12)
    assert 2.2 <= found <= 2.25
    assert measure.search_lowest(lambda f: True, 1.0, 4.8, 0.05, 12) == 1.0


def test_searches_fail_when_the_start_fails_or_steps_run_out():
    with pytest.raises(MeasurementError):
        measure.search_highest(lambda f: False, 4.8, 15.0, 0.05, 12)
    with pytest.raises(MeasurementError):
        measure.search_lowest(lambda f: False, 1.0, 4.8, 0.05, 12)
    with pytest.raises(MeasurementError):
        measure.search_highest(lambda f: f < 9.0, 4.8, 15.0, 0.05, 3)


def test_fit_level_shifter_recovers_known_time_constants():
    print("t_pLS = ln2 (0.2 ps + 2.8 ps / K_LS)")
    ratios = np.array([0.5, 1.0, 2.0, 4.0])
    delays = math.log(2) * (0.2e-12 + 2.8e-12 / ratios)
    tau_b, tau_lb = measure.fit_level_shifter(ratios, delays)
    assert tau_b == pytest.approx(0.2e-12, rel=1e-6)
    assert tau_lb == pytest.approx(2.8e-12, rel=1e-6)
    tau_b, tau_lb = measure.fit_level_shifter(ratios[::-1], delays[::-1])
    assert tau_lb == pytest.approx(2.8e-12, rel=1e-6)


def test_fit_level_shifter_rejects_too_few_or_bad_points():
    with pytest.raises(MeasurementError):
        measure.fit_level_shifter([1.0], [1e-12])
    with pytest.raises(MeasurementError):
        measure.fit_level_shifter([1.0, 1.0], [1e-12, 2e-12])
    with pytest.raises(MeasurementError):
        measure.fit_level_shifter([0.0, 1.0], [1e-12, 2e-12])


def test_shifter_ratios_follow_the_alpha_series_of_the_paper():
    print("alpha = 1, 1/3, 1/7 for a first stage at unbounded K_LS")
    tau_lb, tau_mos, tau_b = 2.8, 19.6, 0.2
    ratios = measure.shifter_ratios(tau_lb, tau_mos, tau_b, 1e12, 4)
    scale = tau_lb / (tau_mos + tau_b)
    assert ratios[1:] == pytest.approx([scale, scale / 3, scale / 7], rel=1e-6)


def test_shifter_ratios_double_the_delay_each_stage():
    tau_lb, tau_mos, tau_b = 2.8, 19.6, 0.2
    ratios = measure.shifter_ratios(tau_lb, tau_mos, tau_b, 2.0, 3)
    delays = [tau_mos + tau_b + tau_lb / k for k in ratios]
    assert delays[1] == pytest.approx(2 * delays[0])
    assert delays[2] == pytest.approx(2 * delays[1])
    assert ratios[0] > ratios[1] > ratios[2]
    with pytest.raises(MeasurementError):
        measure.shifter_ratios(tau_lb, tau_mos, tau_b, 0.0, 3)


def div2_waves(freq, delay, t_stop=6e-9, step=0.5e-12, swing=0.2):
    """Sine clock and a DIV2 output toggling delay after each rising clock crossing"""
    t, clk = clock(freq, t_stop, step=step, amplitude=0.35, delay=0.05e-9)
    edges = 0.05e-9 + np.arange(1, int(t_stop * freq)) / freq
    state = np.zeros_like(t)
    for k, edge in enumerate(edges):
        state[t >= edge + delay] = k % 2
    return t, clk, swing * (2 * state - 1)


def test_clock_to_output_reads_a_known_delay():
    print("DIV2 output 23 ps after each rising edge of a 4.8 GHz clock")
    t, clk, out = div2_waves(4.8e9, 23e-12)
    delay, period = measure.stage_delay(t, clk, -clk, out, -out, 0.5e-9, 5.5e-9)
    assert delay == pytest.approx(23e-12, abs=1e-12)
    assert period == pytest.approx(1 / 4.8e9, rel=1e-3)
    margin = measure.half_period_margin(delay, period)
    half = 0.5 / 4.8e9
    assert margin == pytest.approx((half - 23e-12) / half, abs=0.01)


def test_clock_to_output_sees_a_swapped_clock():
    print("clock pins swapped: the delay grows by half a period")
    t, clk, out = div2_waves(4.8e9, 23e-12)
    delay, _ = measure.stage_delay(t, -clk, clk, out, -out, 0.5e-9, 5.5e-9)
    assert delay == pytest.approx(23e-12 + 0.5 / 4.8e9, abs=1e-12)


def test_clock_to_output_rejects_an_output_that_does_not_divide():
    print("output toggling on every other clock edge and one with only rising edges")
    clocks = np.arange(40) * 208e-12
    with pytest.raises(MeasurementError):
        measure.clock_to_output(clocks, clocks[1::2] + 20e-12)
    good = clocks[1:] + 20e-12
    assert measure.clock_to_output(clocks, good) == pytest.approx(np.full(good.size, 20e-12))
    with pytest.raises(MeasurementError):
        measure.clock_to_output(clocks, np.delete(good, 10))


def test_stage_delay_rejects_garbled_input():
    t, clk, out = div2_waves(4.8e9, 23e-12)
    broken = out.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        measure.stage_delay(t, clk, -clk, broken, -out, 0.5e-9, 5.5e-9)
    with pytest.raises(MeasurementError):
        measure.stage_delay(t, clk, -clk, out[:-1], -out, 0.5e-9, 5.5e-9)
    with pytest.raises(MeasurementError):
        measure.stage_delay(t, clk, -clk, np.zeros_like(out), np.zeros_like(out), 0.5e-9, 5.5e-9)
    with pytest.raises(MeasurementError):
        measure.half_period_margin(10e-12, 0.0)


def test_stage_delay_takes_the_slower_transition_in_either_order():
    print("rising output 20 ps and falling 31 ps after the clock, then the other way round")
    clocks = 0.1e-9 + np.arange(40) * 208e-12
    for first, second in ((20e-12, 31e-12), (31e-12, 20e-12)):
        outputs = clocks[1:] + np.where(np.arange(39) % 2 == 0, first, second)
        delays = measure.clock_to_output(clocks, outputs)
        assert delays.max() == pytest.approx(31e-12)
        assert delays.min() == pytest.approx(20e-12)


def test_least_margin_picks_the_smallest_in_either_order():
    margins = {"highest": [0.80, 0.88, 0.92], "4.8 GHz": [0.86, 0.91, 0.94]}
    assert measure.least_margin(margins) == (0.80, "highest", 1)
    swapped = {"4.8 GHz": [0.94, 0.91, 0.79], "highest": [0.92, 0.88, 0.80]}
    assert measure.least_margin(swapped) == (0.79, "4.8 GHz", 3)
    with pytest.raises(MeasurementError):
        measure.least_margin({})
    with pytest.raises(MeasurementError):
        measure.least_margin({"highest": [0.8, float("nan")]})


def test_half_period_margin_sign_and_scale():
    assert measure.half_period_margin(25e-12, 200e-12) == pytest.approx(0.75)
    assert measure.half_period_margin(150e-12, 200e-12) == pytest.approx(-0.5)
    assert measure.half_period_margin(50e-12, 200e-12) < measure.half_period_margin(25e-12, 200e-12)


def test_release_instants_step_over_one_period():
    print("16 releases, 12 periods apart, each 1/16 period later, on a drifting clock")
    period = 208e-12 * (1 + 1e-4 * np.arange(300))
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(period[:-1])])
    times = measure.release_instants(edges, 16, 12)
    index = 12 * (np.arange(16) + 1)
    phases = (times - edges[index]) / (edges[index + 1] - edges[index])
    assert phases == pytest.approx(np.arange(16) / 16, abs=1e-9)
    assert measure.release_phases(times[1:], edges) == pytest.approx(np.arange(1, 16) / 16)
    with pytest.raises(MeasurementError):
        measure.release_instants(edges, 1, 12)
    with pytest.raises(MeasurementError):
        measure.release_instants(edges[:190], 16, 12)
    with pytest.raises(MeasurementError):
        measure.release_instants(edges[::-1], 16, 12)


def test_release_delays_known_answer():
    print("fb 1.1 ns plus 5 ps per release after each of four releases")
    releases = np.array([1e-9, 4e-9, 7e-9, 10e-9])
    raises = releases + 2e-9
    fb = np.concatenate([releases + 1.1e-9 + np.arange(4) * 5e-12, releases + 1.9e-9])
    delays = measure.release_delays(releases, raises, np.sort(fb))
    assert delays == pytest.approx(1.1e-9 + np.arange(4) * 5e-12)
    mean, spread = measure.spread_summary(delays)
    assert mean == pytest.approx(1.1075e-9)
    assert spread == pytest.approx(15e-12)
    mean, spread = measure.spread_summary(delays[::-1])
    assert spread == pytest.approx(15e-12)


def test_release_delays_fail_without_an_edge_in_the_span():
    releases = np.array([1e-9, 4e-9, 7e-9])
    raises = releases + 2e-9
    fb = np.array([2.1e-9, 8.1e-9])
    with pytest.raises(MeasurementError):
        measure.release_delays(releases, raises, fb)
    with pytest.raises(MeasurementError):
        measure.release_delays(releases, raises[:2], fb)
    with pytest.raises(MeasurementError):
        measure.release_delays(releases, releases - 1e-12, fb)
    with pytest.raises(MeasurementError):
        measure.release_delays(releases, raises, np.array([2.1e-9, np.nan]))
    with pytest.raises(MeasurementError):
        measure.spread_summary([1e-9])


def test_release_phases_known_answer():
    inputs = np.arange(100) * 200e-12
    releases = 1e-9 + np.array([0.25, 10.5, 20.75]) * 200e-12
    assert measure.release_phases(releases, inputs) == pytest.approx([0.25, 0.5, 0.75])
    with pytest.raises(MeasurementError):
        measure.release_phases(np.array([-1e-9]), inputs)


def test_retimed_requests_known_answer():
    print("four points at 200 ps, 2.05 ns hold, four edges and 1.5 ns after each release")
    requests, offsets = measure.retimed_requests(200e-12, 4, 2e-9, hold=2.05e-9, edges=4,
                                                 wait=1.5e-9)
    spacing = 2.05e-9 + (4 + measure.RETIME_PERIODS) * 200e-12 + 1.5e-9
    assert requests == pytest.approx(2e-9 + spacing * np.arange(6))
    assert offsets == pytest.approx([0.0, 150e-12, 0.0, 50e-12, 100e-12, 0.0], abs=1e-18)
    phases = np.mod((offsets[1:-1] + 2.05e-9) / 200e-12, 1.0)
    assert phases == pytest.approx([0.0, 0.25, 0.5, 0.75], abs=1e-9)


def test_retimed_requests_reject_bad_input():
    with pytest.raises(MeasurementError):
        measure.retimed_requests(200e-12, 1, 2e-9)
    with pytest.raises(MeasurementError):
        measure.retimed_requests(-200e-12, 4, 2e-9)
    with pytest.raises(MeasurementError):
        measure.retimed_requests(200e-12, 4, 2e-9, hold=0.0)
    with pytest.raises(MeasurementError):
        measure.retimed_requests(200e-12, 4, 2e-9, lag=-1e-12)


def test_retimed_requests_take_off_the_lag():
    print("a 10 ps lag moves every measured offset 10 ps earlier, within the period")
    _, plain = measure.retimed_requests(200e-12, 4, 2e-9, hold=2.05e-9)
    _, lagged = measure.retimed_requests(200e-12, 4, 2e-9, hold=2.05e-9, lag=10e-12)
    assert np.mod(plain[1:-1] - lagged[1:-1], 200e-12) == pytest.approx(np.full(4, 10e-12))
    assert lagged[2] == pytest.approx(190e-12)


def test_retimed_reset_lines():
    print("deck lines for three requests: windows, an arm and a flop each, two releases")
    requests = np.array([2e-9, 7e-9, 12e-9])
    offsets = np.array([0.0, 60e-12, 0.0])
    lines = measure.retimed_reset(requests, offsets, 2e-9, 200e-12, 0.7)
    text = "\n".join(lines)
    assert lines[-1].startswith("Xdrvr 0 vdd rstb rst ")
    assert lines.index("set xtrtol=7") == lines.index(".control") + 1
    assert sum(line.startswith("Aretime_flop") for line in lines) == 3
    assert sum(line.startswith("Aretime_arm") for line in lines) == 3
    assert sum(line.startswith("Aretime_hold") for line in lines) == 2
    assert "retime_flop1 d_dff clk_delay=6.1e-11 " in text
    assert "rise_delay=2e-09 fall_delay=2e-09" in text
    assert "Aretime_gate1 [retime_release1 retime_low2]" in text
    assert "Rretime retime_driven rstb 1k" in lines and "Cretime rstb 0 4f" in lines
    assert "set xtrtol=7" not in measure.retimed_reset(requests, offsets, 2e-9, 200e-12, 0.7,
                                                       keep_trtol=False)
    window = [line for line in lines if line.startswith("Vretime_window")][0]
    values = [float(x) for x in window[window.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    top = levels.index(0.7)
    assert times[top - 1] == pytest.approx(2e-9 + 2 * measure.RST_EDGE)
    assert times[top + 1] - times[top - 1] == pytest.approx(measure.RETIME_PERIODS * 200e-12)
    assert levels.count(0.7) == 6


def test_retimed_reset_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        measure.retimed_reset([2e-9, 7e-9, 12e-9], [0.0, 60e-12], 2e-9, 200e-12, 0.7)
    with pytest.raises(MeasurementError):
        measure.retimed_reset([2e-9, 7e-9, 12e-9], [0.0, -1e-12, 0.0], 2e-9, 200e-12, 0.7)
    with pytest.raises(MeasurementError):
        measure.retimed_reset([2e-9, 2.3e-9, 12e-9], [0.0, 0.0, 0.0], 2e-9, 200e-12, 0.7)
    with pytest.raises(MeasurementError):
        measure.retimed_reset([7e-9, 2e-9, 12e-9], [0.0, 0.0, 0.0], 2e-9, 200e-12, 0.7)


@pytest.mark.parametrize("order", ["rising", "shuffled"])
def test_largest_phase_gap_known_answer(order):
    print("eight even phases, then three uneven ones, %s" % order)
    even = (0.04 + np.arange(8) / 8) % 1.0
    uneven = np.array([0.1, 0.2, 0.9])
    if order == "shuffled":
        even = even[np.random.default_rng(5).permutation(8)]
        uneven = uneven[::-1]
    assert measure.largest_phase_gap(even) == pytest.approx(0.125)
    assert measure.largest_phase_gap(uneven) == pytest.approx(0.7)


def test_largest_phase_gap_rejects_garbled_phases():
    with pytest.raises(MeasurementError):
        measure.largest_phase_gap([0.5])
    with pytest.raises(MeasurementError):
        measure.largest_phase_gap([0.1, np.nan])
    with pytest.raises(MeasurementError):
        measure.largest_phase_gap([0.1, 1.0])
    with pytest.raises(MeasurementError):
        measure.largest_phase_gap([-0.1, 0.5])


def restart_raw(releases, raises, delays, period=200e-12, step=1e-12, vdd=0.7):
    """p0, rst and fb of a run: rst high except from each release to the next raise"""
    stop = raises[-1] + 1e-9
    t = np.arange(0.0, stop, step)
    p0 = np.where(np.mod(t, period) < period / 2, vdd, 0.0)
    rst = np.full(t.size, vdd)
    fb = np.zeros(t.size)
    for release, raised, delay in zip(releases, raises, delays):
        rst[(t >= release) & (t < raised)] = 0.0
        fb[(t >= release + delay) & (t < release + delay + 0.5e-9)] = vdd
    return {"time": t, "v(p0)": p0, "v(rst)": rst, "v(fb)": fb}


def test_read_restarts_known_answer():
    print("a warm-up release and three measured ones, 2 ns holds, delays of 0.9 to 1.0 ns")
    releases = np.array([2e-9, 7.05e-9, 12.1e-9, 17.15e-9])
    raises = np.append(releases[1:] - 2e-9, releases[-1] + 2.5e-9)
    delays = np.array([0.8e-9, 0.9e-9, 0.95e-9, 1.0e-9])
    raw = restart_raw(releases, raises, delays)
    found, phases, falls, rises = measure.read_restarts(raw, 0.7, 3)
    assert found == pytest.approx(delays[1:], abs=2e-12)
    assert phases == pytest.approx([0.25, 0.5, 0.75], abs=0.02)
    assert falls.size == 4 and rises.size == 4
    assert falls[1:] - rises[:-1] == pytest.approx(np.full(3, 2e-9), abs=2e-12)
    with pytest.raises(MeasurementError):
        measure.read_restarts(raw, 0.7, 4)
    raw["v(fb)"][:] = 0.0
    with pytest.raises(MeasurementError):
        measure.read_restarts(raw, 0.7, 3)
