"""Layout rule check tests"""

import pathlib
import subprocess
import sys

import gdstk
import pytest

from layout.rules import kit_layers

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
LAYERS = kit_layers()


def rect(cell, name, x1, y1, x2, y2):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))


def tie(cell, x1, y1, x2, y2):
    """A substrate tie: active under pSD."""
    rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def write(folder, build, name="case"):
    """Write a one-cell library drawn by build(library, cell) and return its path."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    build(library, cell)
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def check(gds, top="case"):
    """Run the check and return its exit code and figures."""
    print(f"checking {gds.name}, top cell {top}")
    run = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--top", top],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    print((run.stderr.strip().splitlines() or ["no progress printed"])[-1])
    return run.returncode, figures


def wide_line(cell, layer, width, gap, run, neighbour_width, length=None):
    """A wide line along x with a narrow neighbour above it over the given run."""
    length = length or run + 4
    rect(cell, layer, 0, 0, length, width)
    rect(cell, layer, 2, width + gap, 2 + run, width + gap + neighbour_width)


# clean layout

def test_clean_layout_passes(tmp_path):
    def build(library, cell):
        # NMOS active with its tie, placed twice through a subcell
        device = library.new_cell("device")
        rect(device, "Activ", 0, 0, 4, 1)
        rect(device, "GatPoly", 1.9, -0.2, 2.03, 1.2)
        tie(device, 0, 6, 4, 7)
        cell.add(gdstk.Reference(device, (0, 0)), gdstk.Reference(device, (30, 0)))

        # PMOS and NWell tie far from any substrate tie
        rect(cell, "NWell", 100, 0, 110, 10)
        rect(cell, "Activ", 102, 2, 106, 3)
        rect(cell, "pSD", 101.8, 1.8, 106.2, 3.2)
        rect(cell, "Activ", 102, 7, 106, 8)

        # wide lines with room beside them
        for shift, layer in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]):
            rect(cell, layer, 0, 20 + 3 * shift, 20, 21 + 3 * shift)
            rect(cell, layer, 2, 21.3 + 3 * shift, 18, 21.5 + 3 * shift)
        rect(cell, "TopMetal2", 0, 40, 70, 46)
        rect(cell, "TopMetal2", 2, 52, 68, 54)

    code, figures = check(write(tmp_path, build))
    assert code == 0
    assert figures["violations"] == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(6.0, abs=0.002)
    assert figures["m1_e_min_space_um"] == pytest.approx(0.3, abs=1e-4)
    assert figures["m3_e_min_space_um"] == pytest.approx(0.3, abs=1e-4)
    assert figures["tm2_br_min_space_um"] == pytest.approx(6.0, abs=1e-4)


# LU.b

@pytest.mark.parametrize("distance, passes", [(19.995, True), (20.0, True), (20.005, False), (25.0, False)])
def test_lu_b_limit(tmp_path, distance, passes):
    def build(library, cell):
        tie(cell, 0, 0, 1, 1)
        rect(cell, "Activ", 3, 0, 1 + distance, 1)

    code, figures = check(write(tmp_path, build))
    assert figures["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.002)
    assert figures["lu_b_violations"] == (0 if passes else 1)
    assert code == (0 if passes else 1)


def test_lu_b_far_end_of_a_long_strip_fails(tmp_path):
    def build(library, cell):
        tie(cell, 0, 0, 1, 1)
        rect(cell, "Activ", 2, 0, 26, 1)

    code, figures = check(write(tmp_path, build))
    assert code == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(25.0, abs=0.002)


def test_lu_b_centre_of_a_plate_inside_a_guard_ring_fails(tmp_path):
    def build(library, cell):
        # every corner of the plate lies 1 um from the ring, its centre 22 um
        for box in [(-2, -2, 44, -1), (-2, 43, 44, 44), (-2, -2, -1, 44), (43, -2, 44, 44)]:
            tie(cell, *box)
        rect(cell, "Activ", 0, 0, 42, 42)

    code, figures = check(write(tmp_path, build))
    assert code == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(22.0, abs=0.002)


def test_lu_b_ignores_active_outside_pwell(tmp_path):
    def build(library, cell):
        tie(cell, 0, 0, 1, 1)
        rect(cell, "Activ", 2, 0, 6, 1)
        rect(cell, "NWell", 40, -5, 60, 5)
        rect(cell, "Activ", 45, 0, 55, 1)
        rect(cell, "PWell.block", 80, -5, 100, 5)
        rect(cell, "Activ", 85, 0, 95, 1)

    code, figures = check(write(tmp_path, build))
    assert code == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(5.0, abs=0.002)


# wide-line spacing, each row: layer, figure, width, gap, run, neighbour width, counted, passes
# (counted: the neighbour lies beside a wide part over a run above the rule's)

SPACING_CASES = [
    ("Metal1", "m1_e", 0.31, 0.215, 1.005, 0.16, True, False),
    ("Metal1", "m1_e", 0.31, 0.22, 1.005, 0.16, True, True),
    ("Metal1", "m1_e", 0.31, 0.2, 1.0, 0.16, False, True),
    ("Metal1", "m1_e", 0.30, 0.2, 5.0, 0.16, False, True),
    ("Metal3", "m3_e", 0.395, 0.235, 1.005, 0.2, True, False),
    ("Metal3", "m3_e", 0.395, 0.24, 1.005, 0.2, True, True),
    ("Metal1", "m1_f", 10.005, 0.595, 10.005, 0.16, True, False),
    ("Metal1", "m1_f", 10.005, 0.6, 10.005, 0.16, True, True),
    ("Metal2", "m2_f", 10.005, 0.595, 10.005, 0.2, True, False),
    ("Metal2", "m2_f", 10.005, 0.6, 10.005, 0.2, True, True),
    ("Metal2", "m2_f", 10.005, 0.5, 10.0, 0.2, False, True),
    ("Metal2", "m2_f", 10.0, 0.5, 20.0, 0.2, False, True),
    ("TopMetal2", "tm2_br", 5.005, 4.995, 50.005, 2.0, True, False),
    ("TopMetal2", "tm2_br", 5.005, 5.0, 50.005, 2.0, True, True),
    ("TopMetal2", "tm2_br", 5.005, 4.0, 50.0, 2.0, False, True),
    ("TopMetal2", "tm2_br", 5.0, 4.0, 60.0, 2.0, False, True),
]


@pytest.mark.parametrize("layer, figure, width, gap, run, neighbour, counted, passes", SPACING_CASES)
def test_wide_line_spacing(tmp_path, layer, figure, width, gap, run, neighbour, counted, passes):
    code, figures = check(write(tmp_path, lambda library, cell: wide_line(cell, layer, width, gap, run, neighbour)))
    assert figures[f"{figure}_violations"] == (0 if passes else 1)
    assert figures["violations"] == figures[f"{figure}_violations"]
    assert code == (0 if passes else 1)
    if counted:
        assert figures[f"{figure}_min_space_um"] == pytest.approx(gap, abs=1e-4)
    else:
        assert figures[f"{figure}_min_space_um"] > gap


def test_two_wide_lines_make_one_violation(tmp_path):
    def build(library, cell):
        rect(cell, "Metal4", 0, 0, 10, 0.5)
        rect(cell, "Metal4", 0, 0.735, 10, 1.235)

    code, figures = check(write(tmp_path, build))
    assert code == 1
    assert figures["m4_e_violations"] == 1
    assert figures["m4_e_min_space_um"] == pytest.approx(0.235, abs=1e-4)


def test_notch_beside_a_wide_arm_fails(tmp_path):
    def build(library, cell):
        rect(cell, "Metal5", 0, 0, 0.5, 5)
        rect(cell, "Metal5", 0, 5, 1.0, 5.5)
        rect(cell, "Metal5", 0.73, 0, 1.0, 5)

    code, figures = check(write(tmp_path, build))
    assert code == 1
    assert figures["m5_e_violations"] == 1
    assert figures["m5_e_min_space_um"] == pytest.approx(0.23, abs=1e-4)


def test_topmetal2_inside_ind_is_not_checked(tmp_path):
    def build(library, cell):
        wide_line(cell, "TopMetal2", 6.0, 3.0, 60.0, 2.0)
        rect(cell, "IND", -1, -1, 66, 12)

    code, figures = check(write(tmp_path, build))
    assert code == 0
    assert figures["tm2_br_violations"] == 0


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    code, figures = check(tmp_path / "absent.gds")
    assert code == 2
    assert figures == {}


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_unreadable_gds_fails(tmp_path, content):
    if content == "truncated":
        whole = write(tmp_path, lambda library, cell: wide_line(cell, "Metal1", 1.0, 1.0, 5.0, 0.2), name="whole")
        content = whole.read_bytes()[:-40]
    path = tmp_path / "broken.gds"
    path.write_bytes(content)
    code, figures = check(path)
    assert code == 2
    assert figures == {}


def test_missing_top_cell_fails(tmp_path):
    gds = write(tmp_path, lambda library, cell: wide_line(cell, "Metal1", 1.0, 1.0, 5.0, 0.2))
    code, figures = check(gds, top="eurus_core")
    assert code == 2
    assert figures == {}


def test_empty_top_cell_fails(tmp_path):
    code, figures = check(write(tmp_path, lambda library, cell: None))
    assert code == 2
    assert figures == {}
