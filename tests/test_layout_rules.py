import json
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "tools" / "layout_rules.py"

FIGURES = [
    "lu_b_violations",
    "lu_b_worst_um",
    "wide_space_metal1_violations",
    "wide_space_metal2_5_violations",
    "wide_space_topmetal2_violations",
    "wide_space_violations",
]
LATCHUP = FIGURES[:2]
SPACING = FIGURES[2:]

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
    "unused": (235, 0),
}

GENERATOR = """
import json
import sys

import klayout.db as db

drawing = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cells = {name: layout.create_cell(name) for name in drawing["cells"]}
for name, boxes in drawing["cells"].items():
    for layer, datatype, left, bottom, right, top in boxes:
        cells[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
for parent, child, x, y in drawing["instances"]:
    shift = db.DCplxTrans(x, y)
    cells[parent].insert(db.DCellInstArray(cells[child].cell_index(), shift))
layout.write(sys.argv[1])
"""


def python_exe():
    interpreter = os.environ.get("PYTHON_EXE")
    if not interpreter:
        pytest.fail("PYTHON_EXE is not set, so there is no KLayout Python to run the rules with")
    return interpreter


def box(layer, left, bottom, right, top):
    return [*LAYERS[layer], left, bottom, right, top]


def nplus(left, bottom, right, top):
    return [box("activ", left, bottom, right, top)]


def tie(left, bottom, right, top, contact=True):
    boxes = [box("activ", left, bottom, right, top), box("psd", left, bottom, right, top)]
    if contact:
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        boxes.append(box("cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))
    return boxes


def pair(layer, width, length, space, x=0.0, y=0.0, shift=0.0, other_width=None):
    other_width = width if other_width is None else other_width
    upper = y + width + space
    return [box(layer, x, y, x + length, y + width), box(layer, x + shift, upper, x + shift + length, upper + other_width)]


def pairs(layer, count, width, length, space, y):
    return [line for step in range(count) for line in pair(layer, width, length, space, y=y + 100 * step)]


# a clean N+ area 5 um from its tie and one narrow Metal1 line, so that every case has both rules to run
BACKGROUND = nplus(-1000, -1000, -996, -998) + tie(-995, -1000, -994, -998) + [box("metal1", -1000, -990, -999, -989.8)]

LATCHUP_CASES = {
    "tie_at_19": (nplus(0, 0, 4, 2) + tie(19, 0, 20, 2), 0, 19.0),
    "tie_at_21": (nplus(0, 0, 4, 2) + tie(21, 0, 22, 2), 1, 21.0),
    "tie_diagonal_19": (nplus(0, 0, 1, 1) + tie(15, 12, 16, 13), 0, 19.209),
    "tie_diagonal_21": (nplus(0, 0, 1, 1) + tie(16, 13, 17, 14), 1, 20.616),
    "worst_drawn_first": (nplus(0, 0, 4, 2) + tie(23, 0, 24, 2) + nplus(0, 100, 4, 102) + tie(21, 100, 22, 102)
                          + nplus(0, 200, 4, 202) + tie(19, 200, 20, 202), 2, 23.0),
    "worst_drawn_last": (nplus(0, 0, 4, 2) + tie(19, 0, 20, 2) + nplus(0, 100, 4, 102) + tie(21, 100, 22, 102)
                         + nplus(0, 200, 4, 202) + tie(23, 200, 24, 202), 2, 23.0),
    "nplus_in_nwell": (nplus(0, 0, 4, 2) + [box("nwell", -1, -1, 5, 3)], 0, 5.0),
    "clean_background": ([], 0, 5.0),
}

# the tie without a contact leaves the N+ area only the background tie, about 1.4 mm away
UNTIED = nplus(0, 0, 4, 2) + tie(19, 0, 20, 2, contact=False)

SPACING_CASES = {
    "metal1_narrow_under": (pair("metal1", 0.4, 2, 0.21), 1, 0, 0),
    "metal1_narrow_over": (pair("metal1", 0.4, 2, 0.23), 0, 0, 0),
    "metal1_wide_under": (pair("metal1", 10.2, 10.5, 0.59), 1, 0, 0),
    "metal1_wide_over": (pair("metal1", 10.2, 10.5, 0.61), 0, 0, 0),
    "metal2_narrow_under": (pair("metal2", 0.4, 2, 0.23), 0, 1, 0),
    "metal2_narrow_over": (pair("metal2", 0.4, 2, 0.25), 0, 0, 0),
    "metal2_wide_under": (pair("metal2", 10.2, 10.5, 0.59), 0, 1, 0),
    "metal2_wide_over": (pair("metal2", 10.2, 10.5, 0.61), 0, 0, 0),
    "topmetal2_under": (pair("topmetal2", 5.2, 51, 4.95), 0, 0, 1),
    "topmetal2_over": (pair("topmetal2", 5.2, 51, 5.05), 0, 0, 0),
    "metal1_run_1um": (pair("metal1", 0.4, 1, 0.21), 0, 0, 0),
    "metal1_offset_run_1um": (pair("metal1", 0.4, 5, 0.21, shift=4), 0, 0, 0),
    "metal1_offset_run_over_1um": (pair("metal1", 0.4, 5, 0.21, shift=3.98), 1, 0, 0),
    "metal1_wide_run_10um": (pair("metal1", 10.2, 10, 0.59), 0, 0, 0),
    "metal2_run_1um": (pair("metal2", 0.4, 1, 0.23), 0, 0, 0),
    "topmetal2_run_50um": (pair("topmetal2", 5.2, 50, 4.95), 0, 0, 0),
    "metal1_width_0u3": (pair("metal1", 0.3, 5, 0.21), 0, 0, 0),
    "metal1_width_10um": (pair("metal1", 10, 12, 0.59), 0, 0, 0),
    "metal2_width_0u39": (pair("metal2", 0.39, 5, 0.23), 0, 0, 0),
    "topmetal2_width_5um": (pair("topmetal2", 5, 55, 4.95), 0, 0, 0),
    "metal1_wide_beside_narrow": (pair("metal1", 0.4, 2, 0.21, other_width=0.2), 1, 0, 0),
    "sum_order_a": (pairs("metal1", 1, 0.4, 2, 0.21, 0) + pairs("metal2", 1, 0.4, 2, 0.23, 0)
                    + pairs("metal3", 1, 0.4, 2, 0.23, 100) + pairs("topmetal2", 3, 5.2, 51, 4.95, 0), 1, 2, 3),
    "sum_order_b": (pairs("metal1", 2, 0.4, 2, 0.21, 0) + pairs("metal4", 1, 0.4, 2, 0.23, 0)
                    + pairs("metal5", 2, 0.4, 2, 0.23, 100) + pairs("topmetal2", 1, 5.2, 51, 4.95, 0), 2, 3, 1),
}


def draw(folder, boxes, instances=(), name="core"):
    cells = {name: BACKGROUND + boxes} if isinstance(boxes, list) else boxes
    generator = folder / "draw.py"
    generator.write_text(GENERATOR)
    path = folder / f"{name}.gds"
    drawing = json.dumps({"cells": cells, "instances": list(instances)})
    subprocess.run([python_exe(), str(generator), str(path), drawing], check=True, capture_output=True, timeout=60)
    return path


def rules(path, *cell):
    done = subprocess.run([python_exe(), str(SCRIPT), str(path), *cell], capture_output=True, text=True, timeout=300)
    return done.returncode, dict(re.findall(r"(?m)^([a-z0-9_]+) = (\S+)$", done.stdout))


def assert_failed(returncode, found, names=FIGURES):
    assert returncode != 0
    for name in names:
        assert found.get(name) == "failed", f"{name} printed {found.get(name)}"


@pytest.mark.parametrize("case", sorted(LATCHUP_CASES))
def test_latchup_known_answer(tmp_path, case):
    boxes, violations, worst = LATCHUP_CASES[case]
    returncode, found = rules(draw(tmp_path, boxes))
    assert returncode == 0
    assert sorted(found) == sorted(FIGURES)
    assert int(found["lu_b_violations"]) == violations
    assert float(found["lu_b_worst_um"]) == pytest.approx(worst, abs=0.01)


def test_latchup_tie_needs_contact(tmp_path):
    returncode, found = rules(draw(tmp_path, UNTIED))
    assert returncode == 0
    assert int(found["lu_b_violations"]) == 1
    assert float(found["lu_b_worst_um"]) > 1000


@pytest.mark.parametrize("case", sorted(SPACING_CASES))
def test_wide_space_known_answer(tmp_path, case):
    boxes, *counts = SPACING_CASES[case]
    returncode, found = rules(draw(tmp_path, boxes))
    assert returncode == 0
    assert sorted(found) == sorted(FIGURES)
    assert [int(found[name]) for name in SPACING] == [*counts, sum(counts)]
    assert int(found["lu_b_violations"]) == 0


def test_subcells_are_flattened(tmp_path):
    cells = {"core": BACKGROUND, "line": [box("metal1", 0, 0, 2, 0.4)]}
    path = draw(tmp_path, cells, [["core", "line", 0, 0], ["core", "line", 0, 0.61]])
    returncode, found = rules(path)
    assert returncode == 0
    assert int(found["wide_space_metal1_violations"]) == 1


def test_named_cell_is_measured_alone(tmp_path):
    cells = {"top": pair("metal1", 0.4, 2, 0.21, y=50), "core": BACKGROUND + pair("metal2", 0.4, 2, 0.23)}
    path = draw(tmp_path, cells, [["top", "core", 0, 0]])
    returncode, found = rules(path)
    assert [int(found[name]) for name in SPACING] == [1, 1, 0, 2]
    returncode, found = rules(path, "core")
    assert returncode == 0
    assert [int(found[name]) for name in SPACING] == [0, 1, 0, 1]


def test_missing_file_fails(tmp_path):
    assert_failed(*rules(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_failed(*rules(path))


def test_text_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("magic\ntech ihp-sg13g2\n")
    assert_failed(*rules(path))


def test_unknown_cell_fails(tmp_path):
    assert_failed(*rules(draw(tmp_path, []), "nocell"))


def test_empty_core_fails(tmp_path):
    assert_failed(*rules(draw(tmp_path, {"core": [box("unused", 0, 0, 1, 1)]})))


def test_core_without_activ_fails_latchup_only(tmp_path):
    returncode, found = rules(draw(tmp_path, {"core": pair("metal1", 0.4, 2, 0.21)}))
    assert_failed(returncode, found, LATCHUP)
    assert [int(found[name]) for name in SPACING] == [1, 0, 0, 1]


def test_core_without_metal_fails_spacing_only(tmp_path):
    returncode, found = rules(draw(tmp_path, {"core": nplus(0, 0, 4, 2) + tie(21, 0, 22, 2)}))
    assert_failed(returncode, found, SPACING)
    assert int(found["lu_b_violations"]) == 1
    assert float(found["lu_b_worst_um"]) == pytest.approx(21.0, abs=0.01)
