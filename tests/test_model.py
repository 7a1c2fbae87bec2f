"""Equations of the real-number model, run in Icarus."""
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params.txt"
SOURCES = [ROOT / "rtl" / "dervish_logic.sv", ROOT / "model" / "dervish_model.sv"]
BENCHES = {
    "threshold": ROOT / "model" / "threshold_tb.sv",
    "search": ROOT / "model" / "search_tb.sv",
    "record": ROOT / "model" / "record_tb.sv",
    "track": ROOT / "tests" / "model" / "track_tb.sv",
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name, bench in BENCHES.items():
        built[name] = folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(built[name]), *map(str, SOURCES), str(bench)],
                       check=True, capture_output=True, text=True)
    return built


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def write_params(path, changes):
    values = read_params(PARAMS)
    values.update(changes)
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def simulate(vvp, *plusargs):
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, cwd=ROOT)


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def run_ok(vvp, *plusargs):
    result = simulate(vvp, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def drift(p, law):
    rise, lift = p["temp"] - 27.0, p["supply"] - 1.2
    return 1 + p[f"{law}_tc1"] * rise + p[f"{law}_tc2"] * rise**2 + p[f"{law}_vc"] * lift + p[f"{law}_tvc"] * rise * lift


def mission_threshold(p, k, code):
    unit = p[f"unit{k}"] * drift(p, "unit")
    held = p[f"tap{k}"] + p[f"offset{k}"] * drift(p, "offset") + unit * (2 * code - 31)
    return (held - p["pedestal_offset"]) / (1 + p["pedestal_gain"])


@pytest.mark.parametrize("codes", [(0, 31, 0, 31, 0, 31, 0), (31, 0, 31, 0, 31, 0, 31)])
def test_threshold_at_end_codes(compiled, codes):
    p = read_params(PARAMS)
    got = run_ok(compiled["threshold"], f"+params={PARAMS}", "+codes=" + ",".join(map(str, codes)))
    for k, code in enumerate(codes, start=1):
        assert got[f"threshold{k}"] == pytest.approx(mission_threshold(p, k, code), abs=2e-5)


def test_threshold_hot_with_pedestal_offset(compiled, tmp_path):
    # 85 C moves code 31 up by about 3.8 mV, and the pedestal offset brings it 2 mV back
    path = write_params(tmp_path / "hot.txt", {"temp": 85.0, "pedestal_offset": 2e-3, "offset4": -3e-3})
    p = read_params(path)
    codes = (31, 31, 31, 0, 0, 0, 0)
    got = run_ok(compiled["threshold"], f"+params={path}", "+codes=" + ",".join(map(str, codes)))
    for k, code in enumerate(codes, start=1):
        assert got[f"threshold{k}"] == pytest.approx(mission_threshold(p, k, code), abs=2e-5)
    # 3.78 mV of unit drift less 0.06 mV of offset drift, less the 2 mV of pedestal
    assert got["threshold1"] - mission_threshold(read_params(PARAMS), 1, 31) == pytest.approx(1.78e-3, abs=0.03e-3)


@pytest.mark.parametrize("supply, temp", [(1.32, -40.0), (1.08, 85.0)])
def test_threshold_drift_with_supply_and_temperature(compiled, tmp_path, supply, temp):
    # a large correction: slice 2 at +30 mV of offset trimmed to code 8, where a drift of the
    # offset and one of the unit no longer cancel
    changes = {"supply": supply, "temp": temp, "offset2": 30e-3, "offset_tc1": -2.5e-3, "offset_tc2": 1e-6,
               "offset_vc": -0.3, "offset_tvc": 4e-3, "unit_tc1": 0.8e-3, "unit_tc2": -2e-6, "unit_vc": 1.1,
               "unit_tvc": -5e-3}
    path = write_params(tmp_path / "drift.txt", changes)
    p = read_params(path)
    codes = (16, 8, 16, 16, 16, 16, 16)
    got = run_ok(compiled["threshold"], f"+params={path}", "+codes=" + ",".join(map(str, codes)))
    for k, code in enumerate(codes, start=1):
        assert got[f"threshold{k}"] == pytest.approx(mission_threshold(p, k, code), abs=2e-5)
    frozen = {**p, "supply": 1.2, "temp": 27.0}
    moved = got["threshold2"] - mission_threshold(frozen, 2, 8)
    expected = (30e-3 * (drift(p, "offset") - 1) - 2.03e-3 * 15 * (drift(p, "unit") - 1)) / (1 + p["pedestal_gain"])
    assert moved == pytest.approx(expected, abs=2e-5)


def test_threshold_outside_the_window_fails(compiled, tmp_path):
    path = write_params(tmp_path / "far.txt", {"offset3": 0.25})
    result = simulate(compiled["threshold"], f"+params={path}", "+codes=16,16,16,16,16,16,16")
    assert result.returncode != 0
    assert "window" in result.stdout
    assert "threshold3" not in result.stdout


def test_garbled_codes_fail(compiled):
    result = simulate(compiled["threshold"], f"+params={PARAMS}", "+codes=16,16,16,16,16,16")
    assert result.returncode != 0
    assert "threshold1" not in result.stdout


def test_track_against_closed_form(compiled):
    p = read_params(PARAMS)
    rate = 2 * math.pi * p["track_bandwidth"]
    gain = 1 + p["pedestal_gain"]

    def track(start, level, seconds):
        return level + (start - level) * math.exp(-rate * seconds)

    held_a = track(0.0, 0.1, 0.2e-9) * gain
    held_b = track(held_a, -0.05, 0.3e-9) * gain
    held_c = track(track(track(held_b, -0.05, 0.1e-9), 0.02, 0.1e-9), 0.08, 0.2e-9) * gain

    got = run_ok(compiled["track"], f"+params={PARAMS}")
    assert got["held_a"] == pytest.approx(held_a, abs=1e-9)
    assert got["held_hold"] == got["held_a"]
    assert got["held_b"] == pytest.approx(held_b, abs=1e-9)
    assert got["held_c"] == pytest.approx(held_c, abs=1e-9)


def test_search_rounds_the_file_offsets(compiled):
    got = run_ok(compiled["search"], f"+params={PARAMS}", "+noise=0")
    p = read_params(PARAMS)
    for k in range(1, 8):
        # highest code whose test-mode threshold, offset + unit * (2c - 32), is below the tap
        expected = max(c for c in range(32) if p[f"offset{k}"] + p[f"unit{k}"] * (2 * c - 32) < 0)
        assert got[f"code{k}"] == expected
    assert got["misses"] == 0


def test_slow_decisions_are_lost(compiled, tmp_path):
    # decisions that outlast the hold phase never reach D, so every vote reads 0
    path = write_params(tmp_path / "slow.txt", {"decision_t0": 3e-9})
    got = run_ok(compiled["search"], f"+params={path}", "+noise=0")
    assert all(got[f"code{k}"] == 0 for k in range(1, 8))
    assert got["misses"] >= 7 * 87


def record(compiled, tmp_path, name, *plusargs):
    out = tmp_path / name
    got = run_ok(compiled["record"], f"+params={PARAMS}", "+codes=15,16,15,15,16,15,16", "+amplitude=0.178",
                 "+frequency=117.1875e6", "+period=4e-9", "+samples=256", f"+out={out}", *plusargs)
    assert got["samples"] == 256
    return out.read_text()


def test_record_noise_is_reproducible(compiled, tmp_path):
    first = record(compiled, tmp_path, "first.txt", "+seed=5")
    assert record(compiled, tmp_path, "again.txt", "+seed=5") == first
    assert record(compiled, tmp_path, "other.txt", "+seed=6") != first
    quiet = record(compiled, tmp_path, "quiet.txt", "+noise=0")
    assert quiet != first
    lines = quiet.splitlines()
    assert len(lines) == 256 and lines[0].split()[0] == "0" and lines[-1].split()[0] == "255"
    assert {int(line.split()[1]) for line in lines} == set(range(8))


@pytest.mark.parametrize("case, message", [
    ("model_params_missing.txt", "no value for offset5"),
    ("model_params_garbled.txt", "cannot read"),
])
def test_bad_parameter_file_fails(compiled, case, message):
    result = simulate(compiled["search"], f"+params={CASES / case}")
    assert result.returncode != 0
    assert message in result.stdout
    assert "code1" not in result.stdout


def test_unknown_or_repeated_name_fails(compiled, tmp_path):
    unknown = tmp_path / "unknown.txt"
    unknown.write_text(PARAMS.read_text() + "track_bandwith 1e9\n")
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(PARAMS.read_text() + "tap4 0.001\n")
    for path, message in ((unknown, "unknown parameter track_bandwith"), (repeated, "tap4 given twice")):
        result = simulate(compiled["search"], f"+params={path}")
        assert result.returncode != 0 and message in result.stdout


def test_missing_parameter_file_fails(compiled):
    for plusargs in ([f"+params={CASES / 'no_such_params.txt'}"], []):
        result = simulate(compiled["search"], *plusargs)
        assert result.returncode != 0
        assert "code1" not in result.stdout
