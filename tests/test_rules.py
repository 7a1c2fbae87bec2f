import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RULES = ROOT / "tools" / "rules.py"
CASES = json.loads((ROOT / "tests" / "cases" / "rules_cases.json").read_text())["cases"]


def write_gds(path, boxes, cells=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(cells):
        cell = layout.create_cell(f"case{number}")
        for layer, datatype, x0, y0, x1, y1 in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    lines = result.stdout.splitlines()
    fired = {line.split(":")[0] for line in lines if not line.startswith("rules:")}
    return result.returncode, fired, result


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(tmp_path, name):
    case = CASES[name]
    status, fired, result = run(write_gds(tmp_path / f"{name}.gds", case["boxes"]))
    assert fired == set(case["expect"]), result.stdout
    assert status == (1 if case["expect"] else 0), result.stdout + result.stderr


def test_missing_file(tmp_path):
    status, _, _ = run(tmp_path / "absent.gds")
    assert status == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    status, _, _ = run(path)
    assert status == 2


def test_empty_top_cell(tmp_path):
    status, _, _ = run(write_gds(tmp_path / "empty.gds", []))
    assert status == 2


def test_two_top_cells(tmp_path):
    status, _, _ = run(write_gds(tmp_path / "two.gds", [[8, 0, 0, 0, 1, 1]], cells=2))
    assert status == 2
