# ============================================================================
# test_netlist.py  capacitor reader
# ============================================================================
from pathlib import Path

import pytest

from khulp import ldi, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_schematic_array_is_nominal():
    capacitors = netlist.array_capacitors(ROOT / "cells" / "cap_array.spice")
    assert set(capacitors) == set(ldi.NOMINAL_UNITS)
    unit = capacitors["c1in"]
    assert unit == pytest.approx(200e-15, rel=0.002)
    for name, units in ldi.NOMINAL_UNITS.items():
        assert capacitors[name] == pytest.approx(units * unit, rel=1e-9)


def test_unit_two_percent_large():
    nominal = netlist.array_capacitors(ROOT / "cells" / "cap_array.spice")
    large = netlist.array_capacitors(CASES / "cap_array_unit_large.spice")
    assert large["c2b"] / nominal["c2b"] == pytest.approx(1.02, abs=0.001)
    assert large["c2a"] == nominal["c2a"]
    shift = ldi.gain_db([20e3, 120e3], large) - ldi.gain_db([20e3, 120e3], nominal)
    assert 0.005 < shift[0] < 0.01
    assert 0.001 < shift[1] < 0.004


def test_parallel_wiring_adds():
    capacitors = netlist.array_capacitors(CASES / "cap_array_parasitic.spice")
    nominal = netlist.array_capacitors(ROOT / "cells" / "cap_array.spice")
    assert capacitors["c1in"] - nominal["c1in"] == pytest.approx(10e-15, rel=1e-6)
    assert capacitors["c3d"] == pytest.approx(nominal["c3d"], rel=1e-9)
    assert capacitors["c1c"] == pytest.approx(nominal["c1c"], rel=1e-9)


@pytest.mark.parametrize("text,value", [("200f", 200e-15), ("11.495u", 11.495e-6),
                                        ("1meg", 1e6), ("2.5E-3", 2.5e-3), ("10fF", 10e-15)])
def test_values(text, value):
    assert netlist.parse_value(text) == pytest.approx(value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.array_capacitors(tmp_path / "cells.spice")


def test_garbled_array_fails():
    with pytest.raises(ValueError):
        netlist.array_capacitors(CASES / "cap_array_garbled.spice")


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota a b c\n.ends ota\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.array_capacitors(path)


def extracted_array(path, units=None):
    """An array in the form of an extraction: one device per unit, wiring."""
    units = dict(ldi.NOMINAL_UNITS) if units is None else units
    ports = " ".join(f"{name}_t {name}_b" for name in units) + " vss"
    lines = [f".subckt cap_array {ports}"]
    for name, count in units.items():
        lines += [f"X{name}{k} {name}_t {name}_b cap_cmim l=11.495u w=11.495u"
                  for k in range(count)]
    lines += ["Cw0 c1in_b c1in_t 1e-15", "Cw1 ci1_t vss 2e-15", ".ends cap_array"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extracted_array_is_accepted(tmp_path):
    path = extracted_array(tmp_path / "cells.spice")
    assert netlist.require_extracted(path) == 2
    capacitors = netlist.array_capacitors(path)
    assert capacitors["ci2"] / capacitors["c2b"] == pytest.approx(32, rel=1e-9)
    assert capacitors["c1in"] - capacitors["c1d"] == pytest.approx(1e-15, rel=1e-6)


def test_schematic_array_is_refused():
    with pytest.raises(ValueError, match="schematic"):
        netlist.require_extracted(ROOT / "cells" / "cap_array.spice")
    with pytest.raises(ValueError, match="schematic"):
        netlist.require_extracted(CASES / "cap_array_parasitic.spice")


def test_array_without_wiring_is_refused(tmp_path):
    path = extracted_array(tmp_path / "cells.spice")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("Cw")) + "\n")
    with pytest.raises(ValueError, match="no wiring"):
        netlist.require_extracted(path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.require_extracted(tmp_path / "cells.spice")
