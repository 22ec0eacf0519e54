from pathlib import Path

import numpy as np
import pytest

from sievephase import tdc
from sievephase.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def ideal_thresholds(lsb=4e-12, centre=0.0):
    """Transition into code k at (k - 8.5) LSB from the centre, for k = 1 to 16"""
    return centre + (np.arange(1, 17) - 8.5) * lsb


def transfer(thresholds, deltas):
    return np.array([int(np.count_nonzero(d > thresholds)) for d in deltas])


def bits(code):
    return np.arange(16) < code


def test_thermometer_codes_count_ones_from_q0():
    print("thermometer codes 0, 5 and 16")
    assert tdc.thermometer_code(bits(0)) == 0
    assert tdc.thermometer_code(bits(5)) == 5
    assert tdc.thermometer_code(bits(16)) == 16


def test_bubble_and_reversed_codes_fail():
    print("bubble and a code filled from q15")
    bubble = bits(6)
    bubble[2] = False
    with pytest.raises(MeasurementError):
        tdc.thermometer_code(bubble)
    with pytest.raises(MeasurementError):
        tdc.thermometer_code(bits(5)[::-1])
    with pytest.raises(MeasurementError):
        tdc.thermometer_code(bits(5)[:15])


def test_levels_between_rails_are_garbled():
    print("q levels to bits")
    levels = np.where(bits(3), 0.69, 0.01)
    assert tdc.thermometer_code(tdc.bits_from_levels(levels, VDD)) == 3
    levels[3] = 0.35
    with pytest.raises(MeasurementError):
        tdc.bits_from_levels(levels, VDD)
    levels[3] = np.nan
    with pytest.raises(MeasurementError):
        tdc.bits_from_levels(levels, VDD)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_ideal_transfer_gives_lsb_centre_and_span(order):
    print("ideal 4 ps TDC centred at +3 ps, sweep %s" % order)
    thresholds = ideal_thresholds(4e-12, 3e-12)
    deltas = np.arange(-60e-12, 60e-12, 0.1e-12)
    if order == "falling":
        deltas = deltas[::-1]
    codes = transfer(thresholds, deltas)
    found = tdc.transitions(deltas, codes)
    assert tdc.lsb(found) == pytest.approx(4e-12, abs=0.02e-12)
    assert tdc.offset(found) == pytest.approx(3e-12, abs=0.1e-12)
    assert tdc.span(found) == pytest.approx(60e-12, abs=0.2e-12)
    assert np.max(np.abs(tdc.dnl(found))) < 0.05
    assert tdc.missing_codes(codes) == []
    assert tdc.saturation_errors(deltas, codes, found) == 0


def test_code_rises_as_fb_lags():
    print("fb lagging gives high codes")
    thresholds = ideal_thresholds()
    assert transfer(thresholds, [50e-12])[0] == 16
    assert transfer(thresholds, [-50e-12])[0] == 0
    found = tdc.transitions([-50e-12, -1e-12, 1e-12, 50e-12], [0, 8, 8, 16])
    assert found[1] < 0 < found[16]


def test_missing_code_is_found_and_dnl_shows_it():
    print("code 5 of zero width")
    thresholds = ideal_thresholds()
    thresholds[5] = thresholds[4]
    deltas = np.arange(-50e-12, 50e-12, 0.25e-12)
    codes = transfer(thresholds, deltas)
    assert tdc.missing_codes(codes) == [5]
    found = tdc.transitions(deltas, codes)
    widths = tdc.dnl(found)
    assert widths[4] == pytest.approx(-1.0, abs=0.1)


def test_worst_dnl_keeps_wide_and_narrow_codes_apart():
    print("one wide and one narrow code, in both places")
    for wide, narrow in ((3, 10), (10, 3)):
        thresholds = ideal_thresholds()
        thresholds[wide:] += 2e-12
        thresholds[narrow:] -= 1e-12
        deltas = np.arange(-50e-12, 50e-12, 0.1e-12)
        found = tdc.transitions(deltas, transfer(thresholds, deltas))
        widths = tdc.dnl(found)
        assert widths[wide - 1] > 0.4
        assert widths[narrow - 1] < -0.2
        assert np.argmax(np.abs(widths)) == wide - 1


def test_falling_code_fails():
    print("non-monotonic transfer")
    with pytest.raises(MeasurementError):
        tdc.sorted_transfer([-2e-12, -1e-12, 0.0, 1e-12], [6, 8, 7, 9])
    with pytest.raises(MeasurementError):
        tdc.sorted_transfer([0.0, 1e-12], [3, 17])
    with pytest.raises(MeasurementError):
        tdc.sorted_transfer([0.0, np.nan], [3, 4])


def test_saturation_errors_count_each_side():
    print("wrong codes beyond each end")
    thresholds = ideal_thresholds()
    deltas = np.arange(-50e-12, 50e-12, 0.5e-12)
    codes = transfer(thresholds, deltas)
    found = tdc.transitions(deltas, codes)
    deltas = np.append(deltas, [-150e-12, 150e-12, 160e-12])
    codes = np.append(codes, [0, 15, 16])
    assert tdc.saturation_errors(deltas, codes, found) == 1
    codes[-3] = 1
    assert tdc.saturation_errors(deltas, codes, found) == 2


def test_recorded_transfer_with_a_missing_code():
    print("case file tdc_missing_code.csv")
    data = np.loadtxt(CASES / "tdc_missing_code.csv", delimiter=",", skiprows=1)
    deltas, codes = data[:, 0] * 1e-12, data[:, 1].astype(int)
    assert tdc.missing_codes(codes) == [11]
    found = tdc.transitions(deltas, codes)
    assert found[11] == found[12]
    assert tdc.dnl(found)[10] == pytest.approx(-1.0, abs=0.3)


def test_sweep_that_misses_an_end_cannot_give_an_lsb():
    print("sweep too narrow")
    thresholds = ideal_thresholds()
    deltas = np.arange(-20e-12, 50e-12, 0.5e-12)
    found = tdc.transitions(deltas, transfer(thresholds, deltas))
    with pytest.raises(MeasurementError):
        tdc.lsb(found)
    assert tdc.offset(found) == pytest.approx(0.0, abs=0.3e-12)


def synthetic_raw(deltas, codes, period, first=0.5e-9, step=0.5e-12, garble=None):
    """Ref, fb and q waveforms with ideal edges and q switching 100 ps after the later edge"""
    t = np.arange(0.0, first + period * (len(deltas) + 1), step)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    q = np.zeros((16, t.size))
    for k, (delta, code) in enumerate(zip(deltas, codes)):
        start = first + k * period
        ref[(t >= start) & (t < start + period / 2)] = VDD
        fb[(t >= start + delta) & (t < start + delta + period / 2)] = VDD
        switch = start + max(delta, 0.0) + 100e-12
        for i in range(16):
            q[i, t >= switch] = VDD if i < code else 0.0
    if garble is not None:
        q[garble, t > first + period * (len(deltas) - 0.5)] = VDD / 2
    raw = {"time": t, "v(ref)": ref, "v(fb)": fb}
    raw.update({"v(q%d)" % i: q[i] for i in range(16)})
    return raw


def test_read_sweep_recovers_deltas_codes_and_settling():
    print("synthetic 300 MHz run")
    period = 1 / 300e6
    raw = synthetic_raw([-20e-12, 5e-12, 30e-12], [2, 9, 15], period)
    deltas, codes, settle = tdc.read_sweep(raw, VDD, 3, period, at_fall=True)
    assert np.allclose(deltas, [-20e-12, 5e-12, 30e-12], atol=0.6e-12)
    assert list(codes) == [2, 9, 15]
    assert np.allclose(settle, 100e-12, atol=1e-12)


def test_read_sweep_fails_on_a_garbled_q_or_a_missing_edge():
    print("garbled q and too few edges")
    period = 1 / 300e6
    raw = synthetic_raw([-20e-12, 5e-12], [2, 9], period, garble=4)
    with pytest.raises(MeasurementError):
        tdc.read_sweep(raw, VDD, 2, period)
    raw = synthetic_raw([-20e-12, 5e-12], [2, 9], period)
    with pytest.raises(MeasurementError):
        tdc.read_sweep(raw, VDD, 3, period)


def test_pwl_clock_edges_and_inversion():
    print("PWL source text")
    text = tdc.pwl_clock([1e-9, 4e-9], 3e-9, VDD)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1] == pytest.approx(1e-9 - 15e-12)
    assert levels[1] == 0.0 and levels[2] == pytest.approx(VDD)
    inverted = tdc.pwl_clock([1e-9, 4e-9], 3e-9, VDD, invert=True)
    assert [float(x) for x in inverted[4:-1].split()][1::2][2] == 0.0
    with pytest.raises(MeasurementError):
        tdc.pwl_clock([1e-9, 2e-9], 3e-9, VDD)


def test_centre_delays_cover_code_8_with_margins():
    print("centre sweep across code 8 from -2 to +3 ps, measured 1 ps later than requested")
    found = {8: -2e-12, 9: 3e-12}
    delays = tdc.centre_delays(found, 1e-12, step=0.5e-12, margin=1.5e-12)
    ordered = np.sort(delays)
    assert ordered.size == 17
    assert ordered[0] == pytest.approx(-4.5e-12, abs=1e-15)
    assert ordered[-1] == pytest.approx(3.5e-12, abs=1e-15)
    assert np.allclose(np.diff(ordered), 0.5e-12)
    assert not np.all(np.diff(delays) > 0)
    again = tdc.centre_delays(found, 1e-12, step=0.5e-12, margin=1.5e-12)
    assert np.array_equal(delays, again)


def test_centre_delays_follow_the_sign_of_the_shift():
    print("a negative shift moves the requested delays later")
    found = {8: -2e-12, 9: 2e-12}
    late = np.sort(tdc.centre_delays(found, -3e-12, step=1e-12, margin=1e-12))
    early = np.sort(tdc.centre_delays(found, 3e-12, step=1e-12, margin=1e-12))
    assert late[0] == pytest.approx(0.0, abs=1e-15)
    assert early[0] == pytest.approx(-6e-12, abs=1e-15)


def test_centre_delays_fail_without_code_8_or_with_garbled_input():
    print("no code 8, reversed transitions, NaN shift, zero step")
    with pytest.raises(MeasurementError):
        tdc.centre_delays({7: -6e-12, 8: -2e-12}, 0.0)
    with pytest.raises(MeasurementError):
        tdc.centre_delays({8: 2e-12, 9: -2e-12}, 0.0)
    with pytest.raises(MeasurementError):
        tdc.centre_delays({8: -2e-12, 9: 2e-12}, np.nan)
    with pytest.raises(MeasurementError):
        tdc.centre_delays({8: -2e-12, 9: 2e-12}, 0.0, step=0.0)


@pytest.mark.parametrize("order", ["rising", "shuffled"])
def test_centre_of_a_sweep_across_code_8(order):
    print("ideal 4 ps TDC centred at -7.5 ps, centre sweep %s" % order)
    thresholds = ideal_thresholds(4e-12, -7.5e-12)
    found = {8: thresholds[7], 9: thresholds[8]}
    deltas = np.sort(tdc.centre_delays(found, 0.0, step=0.5e-12, margin=1.5e-12)) + 0.1e-12
    if order == "shuffled":
        deltas = deltas[np.random.default_rng(3).permutation(deltas.size)]
    centre = tdc.offset(tdc.transitions(deltas, transfer(thresholds, deltas)))
    assert centre == pytest.approx(-7.5e-12, abs=0.3e-12)


def test_deck_drives_the_tdc_as_the_loop_deck_does():
    print("deck text: ref through rxbuf, fb from the TSPC output path, no held nodes")

    class Corner:
        vdd = VDD

    body, tstop = tdc.deck(Corner(), [0.0, 5e-12], 500e-12)
    lines = body.splitlines()
    assert "Xrx rin ref vddt 0 rxbuf" in lines
    assert "Rref sref rin {50*rscale}" in lines
    assert "Cref ref 0 {2f*wire*cscale}" in lines
    assert "Cfb fb 0 {2f*wire*cscale}" in lines
    assert "Non fb outb 0 0 nmos_rvt l=20n nfin=2" in lines
    assert "Nop fb outb vddb vddb pmos_rvt l=20n nfin=2" in lines
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["Xrx", "Xtdc"]
    assert not any(line.startswith(".ic") or line.endswith("uic") for line in lines)
    assert tstop == pytest.approx(0.5e-9 + 2 * 500e-12)


def test_held_deck_sets_the_line_nodes_at_their_rest_levels():
    print("deck text with hold: rb1 and o1 at vdd, r8 and f8 at 0, before the analysis")

    class Corner:
        vdd = VDD

    body, _ = tdc.deck(Corner(), [0.0, 5e-12], 500e-12, hold=True)
    lines = body.splitlines()
    held = [line for line in lines if line.startswith(".ic")]
    assert len(held) == 1
    levels = dict(word.split("=") for word in held[0].split()[1:])
    assert {key: float(value) for key, value in levels.items()} == {
        "v(xtdc.rb1)": VDD, "v(xtdc.o1)": VDD, "v(xtdc.r8)": 0.0, "v(xtdc.f8)": 0.0}
    assert lines.index(held[0]) < next(k for k, line in enumerate(lines) if line.startswith(".tran"))
    assert not lines[-1].endswith("uic")
    plain, _ = tdc.deck(Corner(), [0.0, 5e-12], 500e-12)
    assert [line for line in lines if line not in held] == plain.splitlines()


def test_window_delays_keep_the_grid_near_the_transitions_used():
    print("4 ps TDC centred at -2 ps, coarse transitions 1 ps off, grid from -40 to 36 ps")
    thresholds = ideal_thresholds(4e-12, -2e-12)
    found = {k: thresholds[k - 1] + 1e-12 for k in range(1, 17)}
    grid = np.arange(-40e-12, 36e-12, 2e-12)
    delays = tdc.window_delays(found, 0.5e-12, -40e-12, 36e-12, 2e-12, 6e-12)
    assert np.all(np.isin(delays, grid))
    assert delays.size == 20
    centres = np.array([found[k] for k in tdc.WINDOW_KEYS]) - 0.5e-12
    assert np.all(np.min(np.abs(delays[:, None] - centres[None, :]), axis=1) <= 6e-12)
    left = np.setdiff1d(grid, delays)
    assert np.all(np.min(np.abs(left[:, None] - centres[None, :]), axis=1) > 6e-12)


def test_window_delays_fail_on_missing_or_garbled_input():
    print("no code 16, NaN shift, half-width below a step, falling grid")
    found = {k: (k - 8.5) * 4e-12 for k in range(1, 17)}
    short = {k: v for k, v in found.items() if k != 16}
    with pytest.raises(MeasurementError):
        tdc.window_delays(short, 0.0, -40e-12, 40e-12, 2e-12, 6e-12)
    with pytest.raises(MeasurementError):
        tdc.window_delays(found, np.nan, -40e-12, 40e-12, 2e-12, 6e-12)
    with pytest.raises(MeasurementError):
        tdc.window_delays(found, 0.0, -40e-12, 40e-12, 2e-12, 1e-12)
    with pytest.raises(MeasurementError):
        tdc.window_delays(found, 0.0, 40e-12, -40e-12, 2e-12, 6e-12)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_bracketed_transitions_of_windows_match_the_full_sweep(order):
    print("ideal 3.5 ps TDC centred at -4 ps, full 2 ps sweep against its windows, %s" % order)
    thresholds = ideal_thresholds(3.5e-12, -4e-12)
    grid = np.arange(-40e-12, 36e-12, 2e-12) + 0.3e-12
    full = tdc.transitions(grid, transfer(thresholds, grid))
    coarse = {k: thresholds[k - 1] - 2.5e-12 for k in range(1, 17)}
    deltas = tdc.window_delays(coarse, 0.0, grid[0], grid[-1] + 1e-12, 2e-12, 6e-12)
    if order == "falling":
        deltas = deltas[::-1]
    found = tdc.bracketed(deltas, transfer(thresholds, deltas), tdc.WINDOW_KEYS, 3e-12)
    for k in tdc.WINDOW_KEYS:
        assert found[k] == pytest.approx(full[k], abs=1e-18)
    lsb = (found[16] - found[1]) / 15
    assert lsb == pytest.approx(3.5e-12, abs=2 / 15 * 1e-12)


def test_bracketed_fails_on_a_gap_a_missing_crossing_or_a_falling_code():
    print("points 6 ps apart around code 8, no point above code 15, a code that falls")
    with pytest.raises(MeasurementError):
        tdc.bracketed([-10e-12, -4e-12, 2e-12], [6, 7, 9], (8,), 3e-12)
    with pytest.raises(MeasurementError):
        tdc.bracketed([20e-12, 22e-12], [14, 15], (16,), 3e-12)
    with pytest.raises(MeasurementError):
        tdc.bracketed([-2e-12, 0.0, 2e-12], [8, 7, 9], (8,), 3e-12)
    assert tdc.bracketed([-2e-12, 0.0, 2e-12], [7, 7, 8], (8,), 3e-12)[8] == pytest.approx(1e-12)


def test_between_points_pick_the_grid_points_inside_each_bracket():
    print("1 ps grid of 11 points, code 8 from grid point 4 and code 9 from point 8")
    grid = np.arange(11) * 1e-12 - 5e-12
    codes = np.array([7, 7, 8, 8, 9, 9])
    assert tdc.between_points(grid, codes) == pytest.approx([-2e-12, 2e-12])
    print("both edges inside one bracket give one point")
    assert tdc.between_points(grid, np.array([7, 7, 7, 9, 9, 9])) == pytest.approx([0.0])
    print("an edge on the last even point's side")
    assert tdc.between_points(grid, np.array([7, 7, 7, 7, 8, 9])) == pytest.approx([2e-12, 4e-12])


@pytest.mark.parametrize("order", ["rising", "shuffled"])
def test_two_passes_give_the_single_sweep_centre(order):
    print("ideal 4 ps TDC centred at -5.3 ps, 1 ps grid against its two passes, first pass %s" % order)
    thresholds = ideal_thresholds(4e-12, -5.3e-12)
    grid = np.arange(-13e-12, 3.5e-12, 1e-12)
    single = tdc.offset(tdc.transitions(grid, transfer(thresholds, grid)))
    first = grid[::2]
    permutation = np.arange(first.size)
    if order == "shuffled":
        permutation = np.random.default_rng(2).permutation(first.size)
    swept = transfer(thresholds, first[permutation])
    seen = np.empty_like(swept)
    seen[permutation] = swept
    second = tdc.between_points(grid, seen)
    deltas = np.concatenate([first, second])
    found = tdc.bracketed(deltas, transfer(thresholds, deltas), (8, 9), 1.5e-12)
    assert tdc.offset(found) == pytest.approx(single, abs=1e-18)
    assert tdc.offset(found) == pytest.approx(-5.3e-12, abs=0.5e-12)


def test_between_points_fail_on_garbled_codes():
    grid = np.arange(11) * 1e-12
    with pytest.raises(MeasurementError):
        tdc.between_points(grid, np.array([7, 8, 7, 9, 9, 9]))
    with pytest.raises(MeasurementError):
        tdc.between_points(grid, np.array([8, 8, 8, 9, 9, 9]))
    with pytest.raises(MeasurementError):
        tdc.between_points(grid, np.array([6, 7, 7, 7, 8, 8]))
    with pytest.raises(MeasurementError):
        tdc.between_points(grid, np.array([7, 8, 9]))
    with pytest.raises(MeasurementError):
        tdc.between_points(grid[::-1], np.array([7, 7, 8, 8, 9, 9]))


@pytest.mark.parametrize("centre", [-4.2e-12, -3.1e-12])
def test_measure_windows_on_an_ideal_tdc_matches_the_whole_sweeps(monkeypatch, centre):
    print("ideal 3.9 ps TDC centred at %.1f ps, fb 8.6 ps late at the inputs; sweeps counted"
          % (centre * 1e12))
    thresholds = ideal_thresholds(3.9e-12, centre)
    runs = []

    def fake_sweep(corner, name, delays, period, step=2e-12, at_fall=False):
        deltas = np.asarray(delays, dtype=float) - 8.6e-12
        runs.append((name, deltas.size))
        return deltas, transfer(thresholds, deltas), np.zeros(deltas.size), None

    monkeypatch.setattr(tdc, "sweep", fake_sweep)
    fit = tdc.measure_windows(None, name="t")
    coarse = np.arange(-66e-12, 69e-12, 6e-12) - 8.6e-12
    whole = tdc.transitions(coarse, transfer(thresholds, coarse))
    edges = tdc.ordered_transitions(whole)
    fine = np.arange(edges[0] - 12e-12, edges[-1] + 12e-12, 2e-12)
    whole = tdc.transitions(fine, transfer(thresholds, fine))
    assert fit["lsb"] == pytest.approx(tdc.lsb(whole), abs=1e-18)
    assert fit["span"] == pytest.approx(tdc.span(whole), abs=1e-18)
    assert fit["lsb"] == pytest.approx(3.9e-12, abs=0.15e-12)
    assert fit["offset"] == pytest.approx(centre, abs=0.5e-12)
    assert [name for name, _ in runs] == ["t_coarse_first", "t_coarse_second", "t_fine_first",
                                          "t_fine_second", "t_centre_first", "t_centre_second"]
    assert sum(size for _, size in runs) < 23 + 22 + 12
