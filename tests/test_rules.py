# Known-answer tests of layout/rules.py
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
PYTHON = os.environ.get("PYTHON_EXE") or "python3"

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
SHORT = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5",
         "TopMetal2": "tm2"}


def tie(x, y, size=1.0):
    middle_x, middle_y = x + size / 2, y + size / 2
    return [("Activ", (x, y, x + size, y + size)),
            ("pSD", (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)),
            ("Cont", (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


# a tie, an N+ area reaching 2 um from it and a Metal1 stub, far from the metal under test
QUIET = tie(-100, -100) + [("Activ", (-98, -100, -97, -99)), ("Metal1", (-100, -90, -99, -89))]


def write(name, shapes, top="TOP", extra_top=None):
    CASES.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if extra_top:
        other = layout.create_cell(extra_top)
        other.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = CASES / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, *options):
    assert shutil.which(PYTHON), f"no interpreter {PYTHON}"
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    print(f"{Path(path).name}: exit {result.returncode}, {figures}")
    return result.returncode, figures, result.stderr


def measured(path, *options):
    code, figures, stderr = run(path, *options)
    assert code == 0, stderr
    return figures


def fails(path, *options):
    code, figures, stderr = run(path, *options)
    assert code != 0
    assert figures == {}
    assert "cannot measure" in stderr


# ---- LU.b --------------------------------------------------------------------------------------

def test_tie_beside():
    path = write("lub_beside", tie(0, 0) + [("Activ", (10, 0, 12, 1)), ("Metal1", (0, 5, 1, 6))])
    figures = measured(path)
    assert figures["lub_max_distance_um"] == pytest.approx(11.0, abs=0.005)
    assert figures["lub_violations"] == 0


def test_tie_diagonal_is_euclidean():
    # farthest corner (7, 9) from the tie's corner (1, 1): 6 by 8, so 10 (square 8, Manhattan 14)
    path = write("lub_diagonal", tie(0, 0) + [("Activ", (4, 5, 7, 9)), ("Metal1", (0, 20, 1, 21))])
    assert measured(path)["lub_max_distance_um"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_tie_worst_of_two(far_side):
    near, far = (3, 0, 6, 1), (-13, 0, -10, 1)
    if far_side == "right":
        near, far = (-5, 0, -2, 1), (10, 0, 14, 1)
    shapes = [("Activ", near)] + tie(0, 0) + [("Activ", far), ("Metal1", (0, 5, 1, 6))]
    assert measured(write(f"lub_worst_{far_side}", shapes))["lub_max_distance_um"] == \
        pytest.approx(13.0, abs=0.005)


def test_tie_too_far():
    # areas reaching 10 um, 25 um and 30 um from the tie: two violations
    shapes = tie(0, 0) + [("Activ", (1, 10, 2, 11)), ("Activ", (24, 0, 26, 1)),
                          ("Activ", (0, -30, 1, -29)), ("Metal1", (0, 5, 1, 6))]
    figures = measured(write("lub_far", shapes))
    assert figures["lub_max_distance_um"] == pytest.approx(30.0, abs=0.005)
    assert figures["lub_violations"] == 2


def test_tie_definition():
    # an uncontacted P+ area and a contacted one in NWell are no ties, N+ in NWell is no N+ area;
    # counted, either tie would bring the worst point to 4 um, and the well's N+ to 50 um
    shapes = (tie(0, 0)
              + [("Activ", (10, 0, 12, 1)), ("Metal1", (0, 5, 1, 6)),
                 ("Activ", (14, 3, 15, 4)), ("pSD", (13.9, 2.9, 15.1, 4.1)),
                 ("NWell", (13, -2, 20, 1.5)), *tie(14, 0),
                 ("NWell", (30, -2, 60, 3)), ("Activ", (50, 0, 51, 1))])
    figures = measured(write("lub_definition", shapes))
    assert figures["lub_max_distance_um"] == pytest.approx(11.0, abs=0.005)
    assert figures["lub_violations"] == 0


def test_tie_uncontacted_only_fails():
    shapes = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1)), ("Activ", (3, 0, 4, 1)),
              ("Metal1", (0, 5, 1, 6))]
    fails(write("lub_no_tie", shapes))


def test_no_activ_fails():
    fails(write("no_activ", [("Metal1", (0, 0, 1, 1))]))


# ---- wide-metal space --------------------------------------------------------------------------

# layer, rule space, wide line (width, length), neighbour width
CLASSES = [
    ("Metal1", 0.22, 1.0, 5.0, 0.2),
    ("Metal1", 0.6, 12.0, 12.0, 0.2),
    ("Metal2", 0.24, 1.0, 5.0, 0.2),
    ("Metal3", 0.24, 1.0, 5.0, 0.2),
    ("Metal4", 0.24, 1.0, 5.0, 0.2),
    ("Metal5", 0.24, 1.0, 5.0, 0.2),
    ("Metal2", 0.6, 12.0, 12.0, 0.2),
    ("Metal5", 0.6, 12.0, 12.0, 0.2),
    ("TopMetal2", 5.0, 6.0, 60.0, 2.0),
]
CLASS_IDS = [f"{layer}-{space}" for layer, space, *_ in CLASSES]


def pair(layer, width, length, space, neighbour, run=None):
    # wide line at the origin, neighbour to its right over a parallel run (whole length by default)
    run = length if run is None else run
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, length - run, width + space + neighbour, 2 * length - run))]


def min_name(layer, space):
    suffix = "10um_min_um" if space == 0.6 else "min_um"
    return f"wide_space_{SHORT[layer]}_{suffix}"


@pytest.mark.parametrize("layer,space,width,length,neighbour", CLASSES, ids=CLASS_IDS)
def test_wide_space_at_rule_passes(layer, space, width, length, neighbour):
    path = write(f"wide_pass_{layer}_{space}",
                 QUIET + pair(layer, width, length, space, neighbour))
    figures = measured(path)
    assert figures[f"wide_space_{SHORT[layer]}_violations"] == 0
    assert figures["wide_space_violations"] == 0
    assert figures[min_name(layer, space)] == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("fraction", [0.5, 0.95])
@pytest.mark.parametrize("layer,space,width,length,neighbour", CLASSES, ids=CLASS_IDS)
def test_wide_space_below_rule_fails(layer, space, width, length, neighbour, fraction):
    gap = round(space * fraction, 3)
    path = write(f"wide_fail_{layer}_{space}_{fraction}",
                 QUIET + pair(layer, width, length, gap, neighbour))
    figures = measured(path)
    assert figures[f"wide_space_{SHORT[layer]}_violations"] == 1
    assert figures["wide_space_violations"] == 1
    assert figures[min_name(layer, space)] == pytest.approx(gap, abs=0.001)


# layer, rule space, wide line (width, length), neighbour width, run threshold
RUNS = [
    ("Metal1", 0.22, 1.0, 5.0, 0.2, 1.0),
    ("Metal3", 0.24, 1.0, 5.0, 0.2, 1.0),
    ("Metal4", 0.6, 12.0, 20.0, 0.2, 10.0),
    ("TopMetal2", 5.0, 6.0, 80.0, 2.0, 50.0),
]


@pytest.mark.parametrize("layer,space,width,length,neighbour,run", RUNS,
                         ids=[f"{r[0]}-{r[1]}" for r in RUNS])
def test_short_run_passes(layer, space, width, length, neighbour, run):
    gap = space / 2
    short = measured(write(f"run_short_{layer}_{space}",
                           QUIET + pair(layer, width, length, gap, neighbour, run * 0.9)))
    assert short["wide_space_violations"] == 0
    long = measured(write(f"run_long_{layer}_{space}",
                          QUIET + pair(layer, width, length, gap, neighbour, run * 1.1)))
    assert long["wide_space_violations"] == 1


@pytest.mark.parametrize("layer,threshold", [("Metal1", 0.3), ("Metal2", 0.39)])
def test_width_threshold(layer, threshold):
    # 0.19 um is legal beside a narrow line and too close beside a wide one
    narrow = measured(write(f"width_at_{layer}", QUIET + pair(layer, threshold, 5, 0.19, 0.2)))
    assert narrow["wide_space_violations"] == 0
    wide = measured(write(f"width_above_{layer}",
                          QUIET + pair(layer, threshold + 0.02, 5, 0.19, 0.2)))
    assert wide["wide_space_violations"] == 1


@pytest.mark.parametrize("near_side", ["right", "left"])
def test_smallest_space_of_two(near_side):
    right, left = (1.25, 0, 1.45, 5), (-0.5, 0, -0.3, 5)
    if near_side == "left":
        right, left = (1.3, 0, 1.5, 5), (-0.45, 0, -0.25, 5)
    shapes = QUIET + [("Metal2", (0, 0, 1, 5)), ("Metal2", right), ("Metal2", left)]
    figures = measured(write(f"wide_two_{near_side}", shapes))
    assert figures["wide_space_m2_min_um"] == pytest.approx(0.25, abs=0.001)
    assert figures["wide_space_m2_violations"] == 0


def test_topmetal2_inside_ind_not_checked():
    shapes = QUIET + pair("TopMetal2", 6, 60, 2.5, 2) + [("IND", (-5, -5, 20, 130))]
    assert measured(write("wide_ind", shapes))["wide_space_tm2_violations"] == 0


def test_no_metal1_fails():
    fails(write("no_metal1", tie(0, 0) + [("Activ", (3, 0, 4, 1))]))


# ---- files and cells ---------------------------------------------------------------------------

def test_missing_file_fails():
    fails(CASES / "does_not_exist.gds")


def test_garbled_file_fails():
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 4)
    fails(path)


def test_two_top_cells():
    path = write("two_tops", QUIET, extra_top="SPARE")
    fails(path)
    assert measured(path, "--top", "TOP")["lub_max_distance_um"] == pytest.approx(2.0, abs=0.005)
    fails(path, "--top", "ABSENT")

