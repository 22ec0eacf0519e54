import os
import subprocess
from pathlib import Path

import pytest

from sievephase.ngspice import ROOT, SimulationError, check_log, parse_figures

CASES = Path(__file__).parent / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# BSIM-CMG 107 defaults, which the kit's cards leave in force
CJS = 5e-4
CJSWS = 5e-10
PBS = 1.0
PBSWS = 1.0
MJS = 0.5
MJSWS = 0.33

# Kit design rules: fin pitch, and gate pitch less the cells' 20 nm gate
FIN_PITCH = 27e-9
SD_LENGTH = 54e-9 - 20e-9

# Drain overlap of one fin, about 0.011 fF in the kit's cards
OVERLAP_PER_FIN = (0.009e-15, 0.013e-15)
TOLERANCE = 0.02

DRAINS = ["n2_0", "n8_0", "o2_0", "o8_0", "n2_7", "n8_7", "o2_7", "o8_7", "s8_7", "p8_7", "q8_7"]


def junction(area, perimeter, reverse):
    """Drain junction capacitance of the model at a reverse bias, from its zero-bias terms"""
    return (CJS * area * (1 + reverse / PBS) ** -MJS
            + CJSWS * perimeter * (1 + reverse / PBSWS) ** -MJSWS)


def own(fins, reverse):
    return junction(fins * FIN_PITCH * SD_LENGTH, fins * FIN_PITCH + 2 * SD_LENGTH, reverse)


def shared(fins, reverse):
    return junction(fins * FIN_PITCH * SD_LENGTH / 2, SD_LENGTH, reverse)


def capacitances(log, names):
    """The drain capacitance of each named case from the deck's printout"""
    figures = parse_figures(log)
    missing = [n for n in names if "c_" + n not in figures]
    if missing:
        raise SimulationError("no drain capacitance for %s" % ", ".join(missing))
    values = {n: figures["c_" + n] for n in names}
    bad = [n for n, c in values.items() if not 0 < c < 1e-12]
    if bad:
        raise SimulationError("drain capacitance out of range for %s" % ", ".join(bad))
    return values


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("junction")
    print("drain capacitance of the junction rule in ngspice, in %s" % folder)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nosdi %s\n" % (PDK / "models" / "osdi" / "bsimcmg.osdi"))
    deck = (CASES / "junction_drain.sp").read_text()
    deck = deck.replace("KIT_CARDS", str(PDK / "models" / "ngspice" / "7nm_TT.pm"))
    deck = deck.replace("JUNCTION_RULE", str(ROOT / "circuits" / "junction.inc"))
    (folder / "drain.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "drain.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    log = proc.stdout + proc.stderr
    check_log("drain", log, proc.returncode)
    values = capacitances(log, DRAINS)
    for name in DRAINS:
        print("%-5s %.4f fF" % (name, values[name] * 1e15))
    return values


def test_expected_values_tell_the_slips_apart():
    assert abs(own(8, 0.7) / own(1, 0.7) - 1) > 5 * TOLERANCE
    assert abs(own(2, 0) / (2 * own(2, 0)) - 1) > 5 * TOLERANCE
    assert abs(shared(8, 0.7) / own(8, 0.7) - 1) > 5 * TOLERANCE
    assert abs(own(2, 0.7) / own(2, 0) - 1) > 5 * TOLERANCE


def test_without_junctions_a_drain_carries_its_overlap(measured):
    for fins, case in ((2, "o2_0"), (8, "o8_0"), (2, "o2_7"), (8, "o8_7")):
        per_fin = measured[case] / fins
        assert OVERLAP_PER_FIN[0] < per_fin < OVERLAP_PER_FIN[1], case


@pytest.mark.parametrize("case,overlap,fins,reverse", [
    ("n2_0", "o2_0", 2, 0.0), ("n8_0", "o8_0", 8, 0.0),
    ("n2_7", "o2_7", 2, 0.7), ("n8_7", "o8_7", 8, 0.7),
    ("p8_7", "q8_7", 8, 0.7),
])
def test_own_diffusion_adds_the_rule_and_model_junction(measured, case, overlap, fins, reverse):
    expected = own(fins, reverse)
    got = measured[case] - measured[overlap]
    print("%s junction %.4f fF, expected %.4f fF" % (case, got * 1e15, expected * 1e15))
    assert got == pytest.approx(expected, rel=TOLERANCE, abs=0)
    assert got > measured[overlap]


def test_shared_diffusion_adds_half_an_area_and_one_end(measured):
    expected = shared(8, 0.7)
    got = measured["s8_7"] - measured["o8_7"]
    print("s8_7 junction %.4f fF, expected %.4f fF" % (got * 1e15, expected * 1e15))
    assert got == pytest.approx(expected, rel=TOLERANCE, abs=0)


def test_missing_or_garbled_printout_fails():
    good = "c_n2_0 = 8.447814e-17\nc_o2_0 = 2.256014e-17\n"
    assert capacitances(good, ["n2_0", "o2_0"])["n2_0"] == pytest.approx(8.447814e-17, rel=1e-6, abs=0)
    with pytest.raises(SimulationError):
        capacitances("c_n2_0 = 8.447814e-17\n", ["n2_0", "o2_0"])
    with pytest.raises(SimulationError):
        capacitances("c_n2_0 = 8.44x7814e-17\nc_o2_0 = 2.256014e-17\n", ["n2_0", "o2_0"])
    with pytest.raises(SimulationError):
        capacitances("c_n2_0 = -8.447814e-17\nc_o2_0 = 2.256014e-17\n", ["n2_0", "o2_0"])
    with pytest.raises(SimulationError):
        check_log("drain", "Error: unknown model nmos_nokit\n", 0)
    with pytest.raises(SimulationError):
        check_log("drain", "", 1)
