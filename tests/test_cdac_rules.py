# ------------------------------------------------------------------------------
# test_cdac_rules.py  MIM rules and unit sizing of the DAC netlist
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from scripts import mim_check

ROOT = Path(__file__).resolve().parents[1]
WEIGHTS = {11: 512, 10: 256, 9: 128, 8: 32, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}


@pytest.fixture(scope="module")
def coefficients():
    return mim_check.kit_coefficients(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))


@pytest.fixture(scope="module")
def capacitors():
    return mim_check.read_capacitors(ROOT / "circuits" / "cdac.spice")


def test_every_weight_is_one_instance(capacitors):
    for side in "PN":
        nets = sorted(capacitor.bottom for capacitor in capacitors if capacitor.bottom.startswith("B" + side))
        assert nets == sorted(f"B{side}{bit}" for bit in WEIGHTS)


def test_mim_width_and_area_rules(capacitors):
    for capacitor in capacitors:
        assert mim_check.rule_faults(capacitor) == [], capacitor.name


def test_each_weight_is_exact_in_units(capacitors, coefficients):
    for capacitor in capacitors:
        bit = int(re.fullmatch(r"B[PN](\d+)", capacitor.bottom)[1])
        units = mim_check.capacitance(capacitor, coefficients) / mim_check.UNIT_F
        assert units == pytest.approx(WEIGHTS[bit], rel=2e-3, abs=2e-3), capacitor.name


def test_rule_faults_known_answers():
    good = mim_check.Capacitor("C1", "TOPP", "BP0", 1.145e-6, 1.145e-6, 1)
    narrow = mim_check.Capacitor("C2", "TOPP", "BP0", 1.10e-6, 1.30e-6, 1)
    small = mim_check.Capacitor("C3", "TOPP", "BP0", 1.14e-6, 1.14e-6, 1)
    copied = mim_check.Capacitor("C4", "TOPP", "BP0", 1.145e-6, 1.145e-6, 4)
    huge = mim_check.Capacitor("C5", "TOPP", "BP0", 80e-6, 80e-6, 1)
    assert mim_check.rule_faults(good) == []
    assert [fault.split()[0] for fault in mim_check.rule_faults(narrow)] == ["MIM.a"]
    assert [fault.split()[0] for fault in mim_check.rule_faults(small)] == ["MIM.f"]
    assert [fault.split()[0] for fault in mim_check.rule_faults(copied)] == ["m="]
    assert [fault.split()[0] for fault in mim_check.rule_faults(huge)] == ["MIM.g"]


def test_unit_capacitance_known_answer(coefficients):
    unit = mim_check.Capacitor("C1", "TOPP", "BP0", 1.145e-6, 1.145e-6, 1)
    assert mim_check.capacitance(unit, coefficients) == pytest.approx(2.150e-15, rel=2e-3)
    double = mim_check.Capacitor("C2", "TOPP", "BP0", 1.145e-6, 2 * 1.145e-6, 1)
    assert mim_check.capacitance(double, coefficients) > 1.9 * mim_check.capacitance(unit, coefficients)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mim_check.NetlistError):
        mim_check.read_capacitors(tmp_path / "cdac.spice")


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text(".subckt cdac TOPP BP0\nXc0 TOPP BP0 cap_cmim w=1.145u l=big\n.ends\n")
    with pytest.raises(mim_check.NetlistError):
        mim_check.read_capacitors(path)


def test_netlist_without_mim_fails(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text(".subckt cdac TOPP BP0\nC0 TOPP BP0 2f\n.ends\n")
    with pytest.raises(mim_check.NetlistError):
        mim_check.read_capacitors(path)
