import numpy as np
import pytest

from benches import self_test as st
from sievephase.ngspice import SimulationError
from sievephase.waveform import MeasurementError

VDD = 0.7
PERIOD = 1 / 300e6
RELEASE = 18.25 * PERIOD
STEP = 2e-12


def square(t, period, duty, delay=0.0):
    return VDD * (((t - delay) / period) % 1.0 < duty)


def step_up(t, at):
    return VDD * (t >= at)


def bus(t, value, bits, at=0.0):
    return {i: VDD * ((value >> i) & 1) * (t >= at) for i in range(bits)}


def run_waves(count=32, status=0x98, flag=None, detector_duty=0.5, writes=None, lock_at=None,
              done_at=None, test_pass=1):
    """Waveforms of a run: lock, two writes on one ref edge each, the verdict and the read-back"""
    t = np.arange(0.0, RELEASE + 70 * PERIOD, STEP)
    lock_at = RELEASE + 30.6 * PERIOD if lock_at is None else lock_at
    done_at = RELEASE + 52.6 * PERIOD if done_at is None else done_at
    writes = writes or [(RELEASE + 4 * PERIOD, RELEASE + 5 * PERIOD), (lock_at, lock_at + PERIOD)]
    raw = {"time": t,
           "v(ref)": square(t, PERIOD, 0.5, RELEASE - PERIOD / 4),
           "v(lock)": step_up(t, lock_at),
           "v(lol)": 0 * t,
           "v(reg_we)": sum(step_up(t, a) - step_up(t, b) for a, b in writes),
           "v(test_done)": step_up(t, done_at),
           "v(test_pass)": test_pass * step_up(t, done_at),
           "v(test_busy)": step_up(t, writes[-1][0] + PERIOD) - step_up(t, done_at),
           "v(count_miss)": 0 * t,
           "v(dcd_flag)": 0 * t if flag is None else step_up(t, flag[0]) - step_up(t, flag[1]),
           "v(p0)": square(t, PERIOD / 16, detector_duty)}
    for i, wave in bus(t, count, 12, done_at).items():
        raw["v(count%d)" % i] = wave
    for i, wave in bus(t, status, 8, done_at + PERIOD).items():
        raw["v(rdata%d)" % i] = wave
    return raw


def test_expected_counts():
    print("falling div8 edges over the shortened and the reset window")
    assert st.expected_count(4) == 32
    assert st.expected_count(64) == 512


def test_passing_run_reads_its_verdict():
    print("run that locks, writes twice and passes with 32 edges")
    outcome = st.measure(run_waves(), VDD, RELEASE)
    assert outcome.reason == "ran"
    assert (outcome.locked, outcome.test_done, outcome.test_pass, outcome.status_pass) == (1, 1, 1, 1)
    assert outcome.count == 32
    assert outcome.dcd_flag == 0
    assert outcome.detector_duty == pytest.approx(0.5, abs=0.002)
    assert outcome.lock_time == pytest.approx(30.6 * PERIOD, abs=3 * STEP)


def test_count_bits_keep_their_weights():
    print("counts 33 and 16, so that a swapped or shifted bus reads wrong")
    assert st.measure(run_waves(count=33), VDD, RELEASE).count == 33
    assert st.measure(run_waves(count=16), VDD, RELEASE).count == 16


def test_flag_in_the_window_is_seen_and_one_before_it_is_not():
    print("duty flag inside the test window, then only before the start write")
    inside = st.measure(run_waves(flag=(RELEASE + 40 * PERIOD, RELEASE + 42 * PERIOD), test_pass=0,
                                  status=0x88), VDD, RELEASE)
    assert inside.dcd_flag == 1
    assert inside.test_pass == 0 and inside.status_pass == 0
    before = st.measure(run_waves(flag=(RELEASE + 10 * PERIOD, RELEASE + 12 * PERIOD)), VDD, RELEASE)
    assert before.dcd_flag == 0


def test_skewed_detector_duty_is_measured():
    print("detector input at 45 percent")
    outcome = st.measure(run_waves(detector_duty=0.45), VDD, RELEASE)
    assert outcome.detector_duty == pytest.approx(0.45, abs=0.002)


def test_status_that_disagrees_is_reported():
    print("STATUS without the pass bit against test_pass 1")
    outcome = st.measure(run_waves(status=0x88), VDD, RELEASE)
    assert "STATUS" in outcome.reason


def test_write_over_two_ref_edges_is_reported():
    print("start write held for two reference periods")
    lock_at = RELEASE + 30.6 * PERIOD
    writes = [(RELEASE + 4 * PERIOD, RELEASE + 5 * PERIOD), (lock_at, lock_at + 2 * PERIOD)]
    outcome = st.measure(run_waves(writes=writes), VDD, RELEASE)
    assert "write strobe" in outcome.reason


def test_run_without_a_start_write_has_no_verdict():
    print("lock too late, so only the window write")
    outcome = st.measure(run_waves(writes=[(RELEASE + 4 * PERIOD, RELEASE + 5 * PERIOD)]), VDD, RELEASE)
    assert outcome.test_done == 0 and outcome.test_pass == 0
    assert "no start write" in outcome.reason


def test_start_before_lock_is_not_locked():
    print("start write before the lock flag")
    early = RELEASE + 20 * PERIOD
    writes = [(RELEASE + 4 * PERIOD, RELEASE + 5 * PERIOD), (early, early + PERIOD)]
    outcome = st.measure(run_waves(writes=writes), VDD, RELEASE)
    assert outcome.locked == 0
    assert "not locked" in outcome.reason


def test_missing_vector_fails():
    print("run without the test_done vector")
    raw = run_waves()
    del raw["v(test_done)"]
    with pytest.raises(MeasurementError):
        st.measure(raw, VDD, RELEASE)


def test_garbled_vector_fails():
    print("count bit shorter than time")
    raw = run_waves()
    raw["v(count3)"] = raw["v(count3)"][:-5]
    with pytest.raises(MeasurementError):
        st.measure(raw, VDD, RELEASE)


def record(case, **changes):
    base = {"reason": "ran", "test_done": 1, "test_pass": 1 if case == "pass" else 0,
            "status_pass": 1 if case == "pass" else 0, "dcd_flag": 0 if case == "pass" else 1,
            "count": 32, "count_expected": 32, "locked": 1}
    base.update(changes)
    return base


def test_judge_accepts_both_cases_as_required():
    print("passing case passes, skewed case flagged")
    assert st.judge({"pass": record("pass"), "skew": record("skew")}) == []


@pytest.mark.parametrize("case,changes,text", [
    ("pass", {"test_pass": 0, "status_pass": 0}, "test_pass = 0"),
    ("pass", {"dcd_flag": 1}, "dcd_flag"),
    ("pass", {"count": 34}, "count 34"),
    ("pass", {"count": 30}, "count 30"),
    ("skew", {"test_pass": 1, "status_pass": 1}, "test_pass = 1"),
    ("skew", {"dcd_flag": 0}, "quiet"),
    ("skew", {"test_done": 0}, "no verdict"),
    ("pass", {"status_pass": 0}, "STATUS"),
])
def test_judge_reports_each_miss(case, changes, text):
    print("case %s with %s" % (case, changes))
    records = {"pass": record("pass"), "skew": record("skew")}
    records[case] = record(case, **changes)
    failures = st.judge(records)
    assert len(failures) >= 1
    assert any(text in failure for failure in failures)


def test_judge_fails_a_missing_or_garbled_record():
    print("skewed case without a record, then a record without its count")
    assert st.judge({"pass": record("pass")}) == ["skew: no record"]
    garbled = record("pass")
    del garbled["count"]
    assert any("garbled" in f for f in st.judge({"pass": garbled, "skew": record("skew")}))


def test_skewed_top_feeds_the_detector_a_shorter_pulse():
    print("derived top with a 93.75 ps line before the detector")
    text = st.skewed_top(0.45)
    assert ".subckt sievephase_skewed " in text
    assert "Xdcd dcd_in dcd_flag vdd vss dcd" in text
    assert "Xdcd p0 " not in text
    delay = float(text.split("TD=")[1].split()[0])
    assert delay == pytest.approx(0.45 / 4.8e9, rel=1e-4)


def test_skewed_top_needs_its_detector_line():
    print("top without the detector on ph0, and a duty out of range")
    with pytest.raises(SimulationError):
        st.skewed_top(0.45, text=".subckt sievephase a b\nXdcd p1 dcd_flag vdd vss dcd\n.ends\n")
    with pytest.raises(SimulationError):
        st.skewed_top(0.55)


def test_register_port_spells_the_window_then_control():
    print("TEST_WINDOW = 4 at the first write, CONTROL = 0x07 held after it")
    lines = st.register_lines(RELEASE, VDD).splitlines()
    source = {line.split()[1]: line for line in lines if line.startswith("V") and "PWL" in line}

    def values(node):
        numbers = [float(x) for x in source[node + "_s"].split("PWL(")[1].rstrip(")").split()]
        return numbers[1], numbers[-1]

    address = [values("reg_a%d" % i) for i in range(4)]
    data = [values("reg_d%d" % i) for i in range(8)]
    assert sum((first > VDD / 2) << i for i, (first, _) in enumerate(address)) == 0xA
    assert sum((then > VDD / 2) << i for i, (_, then) in enumerate(address)) == 0x0
    assert sum((first > VDD / 2) << i for i, (first, _) in enumerate(data)) == 4
    assert sum((then > VDD / 2) << i for i, (_, then) in enumerate(data)) == 0x07
    strobe = [float(x) for x in source["reg_we_s"].split("PWL(")[1].rstrip(")").split()]
    assert strobe[2] == pytest.approx(RELEASE + 4 * PERIOD, rel=1e-5)
    assert strobe[6] - strobe[2] == pytest.approx(PERIOD, rel=1e-4)
