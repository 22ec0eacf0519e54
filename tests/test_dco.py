import numpy as np
import pytest

from sievephase import dco


def table_from(lows, span):
    """Band table whose fine range is span times each band's low end"""
    lows = np.asarray(lows, dtype=float)
    return np.column_stack([lows, lows * (1 + span)])


def ring(freq, t_stop, step=0.5e-12, vdd=0.7, edge=20e-12, lags=None):
    """Eight trapezoid phases, phase k lagging phase 0 by lags[k] degrees"""
    lags = 45.0 * np.arange(8) if lags is None else np.asarray(lags, dtype=float)
    t = np.arange(0.0, t_stop, step)
    period = 1.0 / freq
    rise = edge / period
    waves = []
    for lag in lags:
        phase = (t * freq - lag / 360.0) % 1.0
        v = np.where(phase < rise, phase / rise,
                     np.where(phase < 0.5, 1.0,
                              np.where(phase < 0.5 + rise, 1.0 - (phase - 0.5) / rise, 0.0)))
        waves.append(vdd * v)
    return t, waves


# band table: overlap and band step

def test_overlap_of_known_table():
    # bands 2 % apart with a 4 % fine range overlap by about half a range
    lows = 3e9 * 1.02 ** np.arange(4)
    table = table_from(lows, 0.04)
    assert dco.least_overlap_pct(table) == pytest.approx(100 * 0.02 / (0.04 * 1.02), rel=1e-9)
    assert dco.largest_band_step_pct(table) == pytest.approx(100 * 0.0208 / (0.04 * 1.02), rel=1e-9)


def test_overlap_finds_the_worst_pair_in_either_order():
    lows = np.array([3.00e9, 3.06e9, 3.12e9, 3.20e9, 3.26e9])
    table = table_from(lows, 0.04)
    worst_last = dco.least_overlap_pct(table)
    table_first = table_from(np.array([3.00e9, 3.08e9, 3.14e9, 3.20e9, 3.26e9]), 0.04)
    worst_first = dco.least_overlap_pct(table_first)

    # the 8 % step sits between bands 2 and 3 in one table and between 0 and 1 in the other
    assert np.argmin(dco.overlaps(table)) == 2
    assert np.argmin(dco.overlaps(table_first)) == 0
    assert worst_last < 40 and worst_first < 40
    assert worst_last == pytest.approx(100 * (3.12e9 * 1.04 - 3.20e9) / (3.20e9 * 0.04), rel=1e-9)
    assert worst_first == pytest.approx(100 * (3.00e9 * 1.04 - 3.08e9) / (3.08e9 * 0.04), rel=1e-9)


def test_band_step_takes_the_largest_step_in_either_order():
    late = table_from(np.array([3.00e9, 3.03e9, 3.06e9, 3.12e9]), 0.05)
    early = table_from(np.array([3.00e9, 3.06e9, 3.09e9, 3.12e9]), 0.05)
    assert int(np.argmax(dco.band_steps(late))) == 2
    assert int(np.argmax(dco.band_steps(early))) == 0
    assert dco.largest_band_step_pct(late) == pytest.approx(
        100 * (3.12e9 - 3.06e9) * 1.05 / (3.12e9 * 0.05), rel=1e-9)
    assert dco.largest_band_step_pct(early) == pytest.approx(
        100 * (3.06e9 - 3.00e9) * 1.05 / (3.06e9 * 0.05), rel=1e-9)


def test_gap_between_bands_gives_negative_overlap():
    table = np.array([[3.0e9, 3.1e9], [3.2e9, 3.3e9]])
    assert dco.least_overlap_pct(table) == pytest.approx(-100.0)


def test_fine_lsb_and_code_pick():
    table = np.array([[4.60e9, 4.855e9], [4.70e9, 4.955e9], [4.80e9, 5.055e9]])
    assert dco.fine_lsb(table, 1) == pytest.approx(1e6)
    band, fine = dco.pick_code(table, 4.8275e9)

    # band 1 holds 4.8275 GHz at its middle, bands 0 and 2 near their ends
    assert band == 1
    assert 120 <= fine <= 132
    with pytest.raises(dco.DcoError):
        dco.pick_code(table, 6e9)


@pytest.mark.parametrize("garbled", [
    np.array([[3e9, 3.1e9]]),
    np.array([[3e9, 3.1e9, 3.2e9], [3.1e9, 3.2e9, 3.3e9]]),
    np.array([[3e9, np.nan], [3.1e9, 3.2e9]]),
    np.array([[3e9, 3.1e9], [3.2e9, 3.15e9]]),
    np.array([[-3e9, 3.1e9], [3.1e9, 3.2e9]]),
])
def test_garbled_table_fails(garbled):
    with pytest.raises(dco.DcoError):
        dco.least_overlap_pct(garbled)
    with pytest.raises(dco.DcoError):
        dco.largest_band_step_pct(garbled)


# edges of the eight phases

def test_window_frequency_of_known_ring():
    t, waves = ring(4.8e9, 3e-9)
    f = dco.window_frequency(t, waves, 1e-9, 1.5e-9, 0.7)
    assert f == pytest.approx(4.8e9, rel=1e-4)


def test_window_frequency_refuses_a_short_or_unsettled_window():
    t, waves = ring(4.8e9, 3e-9)
    with pytest.raises(dco.DcoError):
        dco.window_frequency(t, waves, 1e-9, 1.1e-9, 0.7)

    # a ring that jumps from 4.0 to 4.8 GHz inside the window
    t1, slow = ring(4.0e9, 2e-9)
    t2, fast = ring(4.8e9, 2e-9)
    t = np.concatenate([t1, t2[1:] + t1[-1]])
    waves = [np.concatenate([a, b[1:]]) for a, b in zip(slow, fast)]
    with pytest.raises(dco.DcoError):
        dco.window_frequency(t, waves, 1.5e-9, 2.6e-9, 0.7)


def test_window_frequency_takes_step_scatter_but_not_drift():
    t, waves = ring(4.8e9, 3e-9)
    # move every other edge by 1 ps, a 1 % scatter of single periods with no drift
    period = 1 / 4.8e9
    wobble = [np.interp(t, t + 1e-12 * ((np.floor(t / period) % 2) - 0.5), w) for w in waves]
    f = dco.window_frequency(t, wobble, 1e-9, 2e-9, 0.7)
    assert f == pytest.approx(4.8e9, rel=2e-3)
    # a 1 % drift across the window is refused, slower first or faster first
    for first, second in ((4.8e9, 4.85e9), (4.85e9, 4.8e9)):
        t1, a = ring(first, 1.5e-9)
        t2, b = ring(second, 1.5e-9)
        t = np.concatenate([t1, t2[1:] + t1[-1]])
        waves = [np.concatenate([x, y[1:]]) for x, y in zip(a, b)]
        with pytest.raises(dco.DcoError):
            dco.window_frequency(t, waves, 0.5e-9, 2.5e-9, 0.7)


def test_phase_order_of_a_correct_ring():
    t, waves = ring(4.8e9, 3e-9)
    lags = dco.phase_lags(t, waves, 0.7, after=1e-9)
    assert np.allclose(lags, 45.0 * np.arange(8), atol=0.5)
    assert dco.phase_order_ok(lags)


def test_phase_order_rejects_a_reversed_or_common_mode_ring():
    reversed_lags = (-45.0 * np.arange(8)) % 360
    t, waves = ring(4.8e9, 3e-9, lags=reversed_lags)
    assert not dco.phase_order_ok(dco.phase_lags(t, waves, 0.7, after=1e-9))

    # outp and outn of each stage together, as in the latched common-mode state
    common = [0, 45, 90, 135, 0, 45, 90, 135]
    t, waves = ring(4.8e9, 3e-9, lags=common)
    assert not dco.phase_order_ok(dco.phase_lags(t, waves, 0.7, after=1e-9))
    with pytest.raises(dco.DcoError):
        dco.phase_order_ok([0.0] * 7)


def test_phase_lags_fail_on_a_still_ring():
    t = np.arange(0.0, 2e-9, 1e-12)
    waves = [np.zeros_like(t) for _ in range(8)]
    with pytest.raises(dco.DcoError):
        dco.phase_lags(t, waves, 0.7, after=0.0)


# supply current and code schedule

def test_average_current_over_whole_periods():
    t, waves = ring(5e9, 2e-9)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 5e9 * t)
    assert dco.average_current(t, current, waves[0], 0.7, 0.2e-9, 1.9e-9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(dco.DcoError):
        dco.average_current(t, current, waves[0], 0.7, 0.2e-9, 0.3e-9)


def test_units_off_counts_disconnected_coarse_units():
    # a code bit of 1 disconnects its capacitors
    assert dco.units_off(31, 32) == 32
    assert dco.units_off(32, 31) == 31
    assert dco.units_off(4, 5) == 1
    assert dco.units_off(5, 4) == 0


def test_code_sources_change_each_bit_with_an_edge():
    windows = [dco.Window(0, 0, 0.0, 0.1e-9, 1e-9), dco.Window(1, 255, 1e-9, 1.1e-9, 2e-9)]
    lines = dco.code_sources(windows, 0.7)
    c0 = next(line for line in lines if line.startswith("Vc0 "))
    c1 = next(line for line in lines if line.startswith("Vc1 "))
    f7 = next(line for line in lines if line.startswith("Vf7 "))
    assert "1e-09 0 1.01e-09 0.7" in c0
    assert c1.endswith("pwl(0 0)")
    assert "1e-09 0 1.01e-09 0.7" in f7


# integration fallback

def test_simulate_repeats_under_gear_only_for_a_convergence_stop(monkeypatch):
    decks = []

    def fake_run(corner, name, body, **options):
        decks.append((name, body))
        if ".options method=trap" in body:
            raise dco.ngspice.SimulationError("%s: doAnalyses: TRAN:  Timestep too small" % name)
        return "result"

    monkeypatch.setattr(dco.ngspice, "run", fake_run)
    lines = ["* deck", ".nodeset v(istarve)=0.5"]
    assert dco.simulate(None, "run", lines, 4e-12, 1e-9, ["v(r0)"]) == "result"
    assert [name for name, _ in decks] == ["run", "run_free", "run_gear"]
    assert ".nodeset" in decks[0][1] and ".nodeset" not in decks[1][1]
    assert ".tran 4e-12 1e-09" in decks[1][1]
    assert ".tran 2e-12 1e-09" in decks[2][1]


def test_stop_is_rounded_up_to_whole_steps():
    print("switch run's stop of 12567.5 steps of 4 ps")
    assert dco.whole_steps(5.027e-08, 4e-12) == pytest.approx(5.0272e-08, rel=1e-12)
    assert dco.whole_steps(5.028e-08, 4e-12) == pytest.approx(5.028e-08, rel=1e-12)
    assert dco.whole_steps(5.0281e-08, 4e-12) == pytest.approx(5.0284e-08, rel=1e-12)
    with pytest.raises(dco.DcoError):
        dco.whole_steps(5.027e-08, 0.0)
    with pytest.raises(dco.DcoError):
        dco.whole_steps(-1e-9, 4e-12)


def test_simulate_ends_every_try_on_a_whole_step(monkeypatch):
    decks = []

    def fake_run(corner, name, body, **options):
        decks.append((name, body, options["tstop"]))
        if ".options method=trap" in body:
            raise dco.ngspice.SimulationError("%s: doAnalyses: TRAN:  Timestep too small" % name)
        return "result"

    monkeypatch.setattr(dco.ngspice, "run", fake_run)
    dco.simulate(None, "run", ["* deck"], 4e-12, 5.027e-08, ["v(r0)"])
    assert ".tran 4e-12 5.0272e-08" in decks[0][1] and ".tran 4e-12 5.0272e-08" in decks[1][1]
    assert ".tran 2e-12 5.0272e-08" in decks[2][1]
    assert [stop for _, _, stop in decks] == [pytest.approx(5.0272e-08, rel=1e-12)] * 3


def test_simulate_drops_the_nodeset_before_gear(monkeypatch):
    decks = []

    def fake_run(corner, name, body, **options):
        decks.append(name)
        if ".nodeset" in body:
            raise dco.ngspice.SimulationError("%s: Transient op failed, timestep too small" % name)
        return "result"

    monkeypatch.setattr(dco.ngspice, "run", fake_run)
    assert dco.simulate(None, "run", ["* deck", ".nodeset v(istarve)=0.5"], 4e-12, 1e-9,
                        ["v(r0)"]) == "result"
    assert decks == ["run", "run_free"]

    def broken_run(corner, name, body, **options):
        raise dco.ngspice.SimulationError("%s: ngspice exit code 1" % name)

    monkeypatch.setattr(dco.ngspice, "run", broken_run)
    with pytest.raises(dco.ngspice.SimulationError):
        dco.simulate(None, "run", ["* deck"], 4e-12, 1e-9, ["v(r0)"])


def test_closest_code_clamps_to_the_range_ends():
    table = np.array([[4.0e9, 4.2e9], [4.1e9, 4.3e9]])
    assert dco.closest_code(table, 3.0e9) == (0, 0)
    assert dco.closest_code(table, 5.0e9) == (1, dco.FINE_MAX)
    assert dco.closest_code(table, 4.15e9)[0] in (0, 1)


def test_pairs_are_judged_within_one_run():
    # the second run reads 1 % low throughout, as a coarser time step would
    first = table_from(3e9 * 1.02 ** np.arange(3), 0.04)
    second = table_from(3e9 * 1.02 ** np.arange(2, 5), 0.04) * 0.99
    runs = [([0, 1, 2], first), ([2, 3, 4], second)]
    overlaps = dco.run_overlaps(runs)
    assert overlaps.shape == (4,)
    assert np.allclose(overlaps, 0.02 / (0.04 * 1.02))
    assert np.allclose(dco.run_band_steps(runs), 0.0208 / (0.04 * 1.02))


def test_schedule_settles_longer_after_a_large_disconnection():
    periods = [0.2e-9] * 3
    windows = dco.schedule([(31, 0), (32, 0), (33, 0)], periods, 0.0)
    settle = [w.settle - w.start for w in windows]

    # 31 to 32 disconnects 32 units, 32 to 33 only one
    assert settle[1] > settle[2] > 0
    assert windows[1].start == pytest.approx(windows[0].stop)


# drift switch hit

def recovering_edges(f_before, f_after, switch, error, tau, stop=40e-9, start=1e-9):
    """Edge times of a ring whose frequency steps at switch to f_after - error, recovering with tau"""
    t = np.arange(start, stop, 0.1e-12)
    late = np.clip(t - switch, 0.0, None)
    cycles = np.where(t < switch, f_before * (t - start),
                      f_before * (switch - start) + f_after * late
                      - error * tau * (1 - np.exp(-late / tau)))
    counts = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]))
    return np.interp(counts, cycles, t)


def test_hit_of_a_recovering_step_is_known():
    # 20 MHz short of the final frequency, recovering over 1 ns, loses 20e6 * 1e-9 cycles
    edges = recovering_edges(4.75e9, 4.8e9, 5e-9, 20e6, 1e-9)
    expected = 20e6 * 1e-9 / 4.8e9
    assert dco.sequence_hit(edges, 5e-9) == pytest.approx(expected, rel=0.02)


def test_hit_sign_follows_the_error():
    slow = recovering_edges(4.8e9, 4.8e9, 5e-9, 20e6, 1e-9)
    fast = recovering_edges(4.8e9, 4.8e9, 5e-9, -40e6, 1e-9)
    assert dco.sequence_hit(slow, 5e-9) > 0
    assert dco.sequence_hit(fast, 5e-9) == pytest.approx(-40e6 * 1e-9 / 4.8e9, rel=0.02)


def test_instant_step_has_no_hit():
    # the frequency steps by 2 % with no recovery, and the switch falls inside a period
    edges = recovering_edges(4.7e9, 4.8e9, 5.03e-9, 0.0, 1e-9)
    assert abs(dco.sequence_hit(edges, 5.03e-9)) < 0.02e-12


def test_hit_averages_sequences():
    small = recovering_edges(4.8e9, 4.8e9, 5e-9, 10e6, 1e-9)
    large = recovering_edges(4.8e9, 4.8e9, 5e-9, 30e6, 1e-9)
    assert dco.hit_from_edges([small, large], 5e-9) == pytest.approx(
        20e6 * 1e-9 / 4.8e9, rel=0.02)
    assert dco.hit_from_edges([large, small], 5e-9) == pytest.approx(
        dco.hit_from_edges([small, large], 5e-9), rel=1e-12)


def test_hit_refuses_garbled_edges():
    edges = recovering_edges(4.8e9, 4.8e9, 5e-9, 20e6, 1e-9)
    with pytest.raises(dco.DcoError):
        dco.sequence_hit(edges[::-1], 5e-9)
    with pytest.raises(dco.DcoError):
        dco.sequence_hit(np.append(edges, np.nan), 5e-9)
    with pytest.raises(dco.DcoError):
        dco.sequence_hit(edges[edges > 4.9e-9], 5e-9)
    with pytest.raises(dco.DcoError):
        dco.sequence_hit(edges[edges < 30e-9], 5e-9)
    with pytest.raises(dco.DcoError):
        dco.hit_from_edges([], 5e-9)


def test_hit_refuses_an_unsettled_window():
    # a recovery of 20 ns is still moving 30 ns after the switch
    edges = recovering_edges(4.8e9, 4.8e9, 5e-9, 600e6, 20e-9, stop=60e-9)
    with pytest.raises(dco.DcoError):
        dco.sequence_hit(edges, 5e-9)


def test_switch_codes_move_band_and_fine_apart():
    assert dco.switch_codes(31, 225, True, 90) == (32, 135)
    assert dco.switch_codes(32, 31, False, 90) == (31, 121)
    with pytest.raises(dco.DcoError):
        dco.switch_codes(63, 225, True, 90)
    with pytest.raises(dco.DcoError):
        dco.switch_codes(5, 31, True, 90)
    with pytest.raises(dco.DcoError):
        dco.switch_codes(5, 31, False, 0)


def test_drift_step_keeps_the_frequency():
    # bands 1 % apart with a 2.5 % fine range step by about 0.4 of the range
    table = table_from(4.5e9 * 1.01 ** np.arange(6), 0.025)
    up = dco.drift_step(table, 2, 225, True)
    down = dco.drift_step(table, 3, 31, False)
    assert 90 <= up <= 115 and 90 <= down <= 115
    low, high = table[3]
    before = 1 / (1 / table[2, 0] - (1 / table[2, 0] - 1 / table[2, 1]) * 225 / dco.FINE_MAX)
    after = 1 / (1 / low - (1 / low - 1 / high) * (225 - up) / dco.FINE_MAX)
    assert after == pytest.approx(before, rel=0.025 / 255)


def test_carry_band_takes_the_most_toggled_bits():
    assert dco.carry_band(29) == 31
    assert dco.carry_band(34) == 31
    assert dco.carry_band(12) == 15
    assert dco.carry_band(61) == 55


def test_worst_hit_keeps_the_sign_in_either_order():
    assert dco.worst_hit([1.0e-12, -3.0e-12, 2.0e-12]) == -3.0e-12
    assert dco.worst_hit([2.0e-12, -3.0e-12, 1.0e-12]) == -3.0e-12
    assert dco.worst_hit([4.0e-12, -3.0e-12]) == 4.0e-12
    assert dco.worst_hit([-3.0e-12, 4.0e-12]) == 4.0e-12
    with pytest.raises(dco.DcoError):
        dco.worst_hit([])
    with pytest.raises(dco.DcoError):
        dco.worst_hit([1e-12, float("nan")])


def test_retune_moves_fine_code_by_the_gain():
    code = dco.NearestCode(coarse=22, fine=128, frequency=4.8e9, gain=0.5e6, step=80)
    assert dco.retune(code, 22, 128, 4.79e9, 4.8e9) == (22, 148)
    assert dco.retune(code, 22, 128, 4.81e9, 4.8e9) == (22, 108)


def test_retune_steps_bands_in_both_directions():
    code = dco.NearestCode(coarse=22, fine=128, frequency=4.8e9, gain=0.5e6, step=80)
    # 236 MHz needs 472 codes, five band steps and 72 codes either way
    assert dco.retune(code, 22, 128, 4.564e9, 4.8e9) == (27, 200)
    assert dco.retune(code, 22, 128, 5.036e9, 4.8e9) == (17, 56)
    assert dco.retune(code, 22, 10, 4.81e9, 4.8e9) == (21, 70)
    assert dco.retune(code, 63, 250, 4.7e9, 4.8e9) == (63, 255)


def test_retune_refuses_missing_gain_or_step():
    with pytest.raises(dco.DcoError):
        dco.retune(dco.NearestCode(22, 128, 4.8e9, 0.0, 80), 22, 128, 4.7e9, 4.8e9)
    with pytest.raises(dco.DcoError):
        dco.retune(dco.NearestCode(22, 128, 4.8e9, 0.5e6, 0), 22, 128, 4.7e9, 4.8e9)
    with pytest.raises(dco.DcoError):
        dco.retune(dco.NearestCode(22, 128, 4.8e9, 0.5e6, 80), 22, 128, float("nan"), 4.8e9)
