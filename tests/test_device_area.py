from pathlib import Path

import pytest

import device_area
from device_area import NetlistError

CASES = Path(__file__).parent / "cases"


def area_of(case, name):
    subcircuits = device_area.read_subcircuits((CASES / case).read_text())
    return device_area.device_area(subcircuits, name)


def test_known_hierarchy():
    area = area_of("area_known.spice", "top")
    # two leaves: nmos 2u and 1u by 0.13u, each with a nested pmos 2 x 3u x 0.5u
    assert area["mos"] == pytest.approx(3 * 0.13 + 2 * 2 * 3 * 0.5)
    assert area["rppd"] == pytest.approx(10)
    assert area["cap_cmim"] == pytest.approx(20)


def test_parameter_default_and_override_differ():
    subcircuits = device_area.read_subcircuits((CASES / "area_known.spice").read_text())
    small = device_area.device_area(subcircuits, "leaf")
    large = device_area.device_area(subcircuits, "leaf", {"wn": "2u"})
    assert large["mos"] - small["mos"] == pytest.approx(0.13)


def test_units():
    assert device_area.microns("0.13u") == pytest.approx(0.13)
    assert device_area.microns("130n") == pytest.approx(0.13)
    assert device_area.microns("1e-6") == pytest.approx(1.0)


def test_garbled_size_fails():
    with pytest.raises(NetlistError):
        area_of("area_garbled.spice", "top")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        area_of("area_known.spice", "nothing")


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        device_area.read_subcircuits(".subckt top a\nxn a a a a sg13_lv_nmos w=1u l=1u\n")
