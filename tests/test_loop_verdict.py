import pytest

from benches import loop_verdict


def write_log(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    return tmp_path


def test_locked_run_passes_and_names_the_unjudged_jitter(tmp_path, capsys):
    print("run that locked at tt without a jitter figure")
    run = write_log(tmp_path, "# progress\nlocked = 1\nlock_time_ns = 92.5\npower_mw = 4.75\n")
    figures, locked, missing = loop_verdict.verdict(run)
    assert locked and figures["power_mw"] == pytest.approx(4.75)
    assert list(missing) == ["dj_pp_ps"]
    assert loop_verdict.main([str(run)]) == 0
    assert "not judged here: dj_pp_ps" in capsys.readouterr().out


def test_run_that_did_not_lock_fails(tmp_path):
    print("run whose lock flag never rose")
    run = write_log(tmp_path, "locked = 0\ndj_pp_ps = 3.0\n")
    figures, locked, missing = loop_verdict.verdict(run)
    assert not locked and missing == {}
    assert loop_verdict.main([str(run)]) == 1


@pytest.mark.parametrize("text", ["", "# loop: crashed\n", "locked = 0.5\n", "locked = nan\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    print("run with a missing or garbled locked figure: %r" % text)
    run = write_log(tmp_path, text)
    with pytest.raises(loop_verdict.VerdictError):
        loop_verdict.verdict(run)
    assert loop_verdict.main([str(run)]) == 1


def test_missing_run_fails(tmp_path):
    print("run folder without a log")
    with pytest.raises(loop_verdict.VerdictError, match="missing"):
        loop_verdict.verdict(tmp_path)
