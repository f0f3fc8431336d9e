# ============================================================================
# test_layout_rules.py  known answers of the kit-rule scripts
# ============================================================================
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT_DIR = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT_DIR))

import latchup_rule      # noqa: E402
import wide_metal_rule   # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
RULE_PREFIX = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5"}


# ----------------------------------------------------------------------------
# Layout and report helpers
# ----------------------------------------------------------------------------
def write_gds(path, shapes, top="top"):
    """shapes: (layer, datatype) and box in um (left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures(text):
    values, violations = {}, []
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "violation":
            violations.append(value.strip())
        elif value:
            values[name.strip()] = value.strip()
    values["violation_lines"] = violations
    return values


def measure(module, gds, capsys, *extra):
    code = module.main([str(gds), *extra])
    return code, figures(capsys.readouterr().out)


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def pair(layer, wide_width, length, space, neighbour_width, neighbour_length):
    """A wide line and a neighbour at the given space, aligned at the bottom."""
    right = wide_width + space
    return [(METAL[layer], (0, 0, wide_width, length)),
            (METAL[layer], (right, 0, right + neighbour_width, neighbour_length))]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_nplus_19um_from_tie_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, 1, 1) + nplus(19.5, 0.25, 20, 0.75))
    code, values = measure(latchup_rule, gds, capsys)
    assert code == 0
    assert values["shapes_checked"] == "1"
    assert values["violations"] == "0"
    assert float(values["worst_distance_um"]) == pytest.approx(19.0, abs=0.002)


def test_nplus_21um_from_tie_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, 1, 1) + nplus(21.5, 0.25, 22, 0.75))
    code, values = measure(latchup_rule, gds, capsys)
    assert code == 1
    assert values["violations"] == "1"
    assert float(values["worst_distance_um"]) == pytest.approx(21.0, abs=0.002)
    assert values["violation_lines"]


def test_every_part_of_nplus_counts(tmp_path, capsys):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, 1, 1) + nplus(5, 0.25, 22, 0.75))
    code, values = measure(latchup_rule, gds, capsys)
    assert code == 1
    assert float(values["worst_distance_um"]) == pytest.approx(21.0, abs=0.002)


def test_diagonal_distance_is_euclidean(tmp_path, capsys):
    # corner to corner 14.5 um along each axis is 20.5 um
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, 1, 1) + nplus(15, 15, 15.5, 15.5))
    code, values = measure(latchup_rule, gds, capsys)
    assert code == 1
    assert float(values["worst_distance_um"]) == pytest.approx(20.506, abs=0.002)


def test_nplus_in_nwell_is_not_checked(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 41, 1) + [(NWELL, (38, -2, 43, 3))]
    code, values = measure(latchup_rule, write_gds(tmp_path / "lu.gds", shapes), capsys)
    assert code == 0
    assert values["shapes_checked"] == "0"
    assert values["worst_distance_um"] == "none"


def test_p_activ_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (-2, -2, 3, 3))] + nplus(5, 0, 6, 1)
    code, values = measure(latchup_rule, write_gds(tmp_path / "lu.gds", shapes), capsys)
    assert code == 1
    assert values["substrate_ties"] == "0"
    assert values["worst_distance_um"] == "inf"


def test_guard_ring_reach(tmp_path, capsys):
    def ring(size):
        return (tie(0, 0, size, 1) + tie(0, size - 1, size, size)
                + tie(0, 0, 1, size) + tie(size - 1, 0, size, size))
    near = write_gds(tmp_path / "near.gds", ring(40) + nplus(19.5, 19.5, 20.5, 20.5))
    far = write_gds(tmp_path / "far.gds", ring(46) + nplus(22.5, 22.5, 23.5, 23.5))
    code, values = measure(latchup_rule, near, capsys)
    assert code == 0
    assert float(values["worst_distance_um"]) == pytest.approx(19.0, abs=0.002)
    code, values = measure(latchup_rule, far, capsys)
    assert code == 1
    assert float(values["worst_distance_um"]) == pytest.approx(22.0, abs=0.002)


def test_layout_without_nplus_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "metal.gds", [(METAL["Metal5"], (0, 0, 10, 10))])
    code, values = measure(latchup_rule, gds, capsys)
    assert code == 0
    assert values["shapes_checked"] == "0"


# ----------------------------------------------------------------------------
# Wide-metal spacing, 0.22 and 0.24 um classes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("layer, wide, narrow, limit", [
    ("Metal1", 0.31, 0.29, 0.22),
    ("Metal2", 0.40, 0.38, 0.24),
    ("Metal3", 0.40, 0.38, 0.24),
    ("Metal5", 0.40, 0.38, 0.24),
])
def test_wide_line_space(tmp_path, capsys, layer, wide, narrow, limit):
    prefix = RULE_PREFIX[layer] + "_e"
    cases = [
        ("pass", wide, 20, limit + 0.01, 20, 0),
        ("fail", wide, 20, limit - 0.01, 20, 1),
        ("narrow", narrow, 20, limit - 0.01, 20, 0),
        ("short", wide, 20, limit - 0.01, 0.9, 0),
        ("run", wide, 20, limit - 0.01, 1.1, 1),
    ]
    for name, width, length, space, neighbour_length, expected in cases:
        gds = write_gds(tmp_path / f"{name}.gds", pair(layer, width, length, space, 0.2, neighbour_length))
        code, values = measure(wide_metal_rule, gds, capsys)
        assert code == (1 if expected else 0), name
        assert values[f"{prefix}_violations"] == str(expected), name
        assert values["violations"] == str(expected), name
        if name in ("pass", "fail"):
            assert float(values[f"{prefix}_worst_space_um"]) == pytest.approx(space, abs=0.0005), name


# ----------------------------------------------------------------------------
# Wide-metal spacing, 0.6 um class
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
def test_very_wide_line_space(tmp_path, capsys, layer):
    prefix = RULE_PREFIX[layer] + "_f"
    cases = [
        ("pass", 10.5, 0.61, 12, 0),
        ("fail", 10.5, 0.59, 12, 1),
        ("narrow", 9.9, 0.59, 12, 0),
        ("short", 10.5, 0.59, 9.9, 0),
    ]
    for name, width, space, neighbour_length, expected in cases:
        gds = write_gds(tmp_path / f"{name}.gds", pair(layer, width, 12, space, 0.5, neighbour_length))
        code, values = measure(wide_metal_rule, gds, capsys)
        assert code == (1 if expected else 0), name
        assert values[f"{prefix}_violations"] == str(expected), name
        assert values["violations"] == str(expected), name


# ----------------------------------------------------------------------------
# Wide-metal spacing, TopMetal2
# ----------------------------------------------------------------------------
def test_topmetal2_space(tmp_path, capsys):
    cases = [
        ("pass", 6, 5.1, 60, [], 0),
        ("fail", 6, 4.9, 60, [], 1),
        ("narrow", 4.9, 4.9, 60, [], 0),
        ("short", 6, 4.9, 49, [], 0),
        ("inductor", 6, 4.9, 60, [(IND, (-1, -1, 20, 61))], 0),
    ]
    for name, width, space, neighbour_length, extra, expected in cases:
        shapes = pair("TopMetal2", width, 60, space, 2, neighbour_length) + extra
        code, values = measure(wide_metal_rule, write_gds(tmp_path / f"{name}.gds", shapes), capsys)
        assert code == (1 if expected else 0), name
        assert values["tm2_br_violations"] == str(expected), name


def test_violation_is_reported_on_its_layer(tmp_path, capsys):
    gds = write_gds(tmp_path / "m3.gds", pair("Metal3", 0.5, 20, 0.22, 0.2, 20))
    code, values = measure(wide_metal_rule, gds, capsys)
    assert code == 1
    assert values["m3_e_violations"] == "1"
    assert values["m2_e_violations"] == values["m4_e_violations"] == "0"
    assert values["worst_space_rule"] == "M3.e"
    assert values["violation_lines"][0].startswith("M3.e space 0.220 um")


# ----------------------------------------------------------------------------
# Layouts that cannot be checked
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("script", ["latchup_rule.py", "wide_metal_rule.py"])
def test_missing_and_garbled_layouts_fail(tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(13).randbytes(4096))
    good = write_gds(tmp_path / "good.gds", [(METAL["Metal1"], (0, 0, 1, 1))])
    for arguments in ([tmp_path / "missing.gds"], [garbled], [good, "no_such_cell"]):
        result = subprocess.run([sys.executable, str(LAYOUT_DIR / script), *map(str, arguments)],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0, arguments
        assert "violations" not in result.stdout, arguments


@pytest.mark.parametrize("script", ["latchup_rule.py", "wide_metal_rule.py"])
def test_clean_layout_passes_from_command_line(tmp_path, script):
    gds = write_gds(tmp_path / "clean.gds", tie(0, 0, 1, 1) + pair("Metal2", 0.5, 20, 0.3, 0.2, 20))
    result = subprocess.run([sys.executable, str(LAYOUT_DIR / script), str(gds), "top"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "result                     = pass" in result.stdout


def test_several_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert wide_metal_rule.main([str(path)]) != 0
    assert wide_metal_rule.main([str(path), "two"]) == 0
