import importlib.util
import shutil
from pathlib import Path

import pytest

from sievephase.ngspice import ROOT

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("apply_junction_rule",
                                              ROOT / "tools" / "apply_junction_rule.py")
rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule)


def device(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


@pytest.fixture
def applied(tmp_path):
    path = tmp_path / "cells.sp"
    shutil.copy(CASES / "junction_cells.sp", path)
    print("junction rule on %s" % path)
    assert rule.apply(path) == (8, 2)
    return path


def test_stack_node_is_shared_and_ports_are_own(applied):
    lines = applied.read_text().splitlines()
    assert lines[1] == ".include junction.inc"
    assert "asej={shared_junction_area(3)} adej={junction_area(3)} " \
           "psej={shared_junction_perimeter(3)} pdej={junction_perimeter(3)}" in device(lines, "Nn1")
    assert "asej={junction_area(3)} adej={shared_junction_area(3)} " \
           "psej={junction_perimeter(3)} pdej={shared_junction_perimeter(3)}" in device(lines, "Nn2")
    assert "adej={junction_area(2)}" in device(lines, "Np1")
    assert device(lines, "Np1").endswith(" $ pull-up")
    assert "asej=1e-15" not in device(lines, "Nn1")


def test_mixed_types_and_other_elements_keep_own_diffusions(applied):
    lines = applied.read_text().splitlines()
    assert "adej={junction_area(2*fins)}" in device(lines, "Nt")
    assert "adej={junction_area(fins)}" in device(lines, "Np")
    assert "shared" not in device(lines, "Nq") + device(lines, "Nr")


def test_second_run_changes_nothing(applied):
    first = applied.read_text()
    rule.apply(applied)
    assert applied.read_text() == first


def test_device_without_fins_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("* no fins\n.subckt bad a vss\nNn a a vss vss nmos_rvt l=20n\n.ends\n")
    with pytest.raises(SystemExit):
        rule.apply(path)
