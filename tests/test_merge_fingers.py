import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:] if "=" in field)
            found[fields[0]] = (fields[1:5], params)
    return found


def merged():
    out, before, after = merge_fingers.merge(CASE.read_text().splitlines())
    return out, before, after


def test_counts():
    _, before, after = merged()
    assert (before, after) == (5, 4)


def test_parallel_fingers_become_one_device():
    out, _, _ = merged()
    nodes, params = devices(out)["X0"]
    assert nodes == ["A", "G", "S", "VSSA"]
    assert params["ng"] == "2"
    assert float(params["w"]) == pytest.approx(2e-6)
    # X1 has drain and source swapped, so its as belongs to A and its ad to S
    assert float(params["ad"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert float(params["as"]) == pytest.approx(0.3e-12 + 0.1e-12)
    assert float(params["pd"]) == pytest.approx(1.5e-6 + 3e-6)
    assert float(params["ps"]) == pytest.approx(2e-6 + 1e-6)


def test_other_widths_lengths_and_nets_stay_apart():
    found = devices(merged()[0])
    assert set(found) == {"X0", "X2", "X3", "X4", "X5"}
    for name in ("X2", "X3", "X4"):
        assert "ng" not in found[name][1]
    assert found["X2"][1]["w"] == "2e-06"


def test_other_lines_pass_through():
    out, _, _ = merged()
    assert "Cw0 A B 1.5e-15" in out
    assert "X5 A B VSSA rppd l=11.9u w=1u b=0" in out
    assert out[0] == "* slice, extracted by Magic"


def test_command_line(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 MOS fingers" in result.stdout and "are 4 devices" in result.stdout
    assert len(devices(target.read_text().splitlines())) == 5


@pytest.mark.parametrize("text", [
    ".subckt cell A\nX0 A G S sg13_lv_nmos w=1u l=4u\n.ends\n",
    ".subckt cell A\nX0 A G S VSSA sg13_lv_nmos w=1u l=4u ad=0.1p pd=1u as=0.1p ps=1u ng=2\n"
    ".ends\n",
    ".subckt cell A\nX0 A G S VSSA sg13_lv_nmos w=1x l=4u ad=0.1p pd=1u as=0.1p ps=1u\n.ends\n",
    "X0 A G S VSSA sg13_lv_nmos w=1u l=4u ad=0.1p pd=1u as=0.1p ps=1u\n",
    ".subckt cell A\nC0 A 0 1f\n.ends\n",
])
def test_garbled_input_fails(tmp_path, text):
    source = tmp_path / "bad.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()


def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 2
