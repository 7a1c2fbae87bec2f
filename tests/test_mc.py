import json
import pathlib

import pytest

import mc_bench
import mc_report
import trim_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class FakeSession:
    """A slice whose decision turns high above a fixed threshold, with a code in force."""

    def __init__(self, threshold, code_in_force):
        self.threshold = threshold
        self.code_in_force = code_in_force
        self.now = 0.0
        self.level = None
        self.cycles = 0

    def next_edge(self):
        return self.cycles

    def edge(self, number):
        return number * 4e-9

    def set_input(self, level):
        self.level = level

    def run_to(self, time):
        self.cycles += 1

    def check_code(self, instants, expected, what):
        if list(expected) != list(self.code_in_force):
            raise trim_bench.BenchError(f"{what}: code in force differs")

    def bits(self, names, instants):
        assert names == ["d0"]
        return [[int(self.level > self.threshold)]]


WORD = trim_bench.code_bits([16] * 7)


@pytest.mark.parametrize("offset_mv", [7.3, -31.0])
def test_threshold_known_answer(offset_mv):
    session = FakeSession(mc_bench.IDEAL + offset_mv * 1e-3, WORD)
    found = mc_bench.threshold(session, mc_bench.BEFORE, WORD, "case")
    assert (found - mc_bench.IDEAL) * 1e3 == pytest.approx(offset_mv, abs=0.625)
    assert session.cycles == mc_bench.BEFORE[2]


@pytest.mark.parametrize("offset_mv", [25.0, -25.0, 19.9])
def test_threshold_outside_window_fails(offset_mv):
    session = FakeSession(mc_bench.IDEAL + offset_mv * 1e-3, WORD)
    with pytest.raises(trim_bench.BenchError, match="outside its window"):
        mc_bench.threshold(session, mc_bench.AFTER, WORD, "case")


def test_code_in_force_must_be_sdo():
    session = FakeSession(mc_bench.IDEAL, trim_bench.code_bits([17] + [0] * 6))
    with pytest.raises(trim_bench.BenchError, match="code in force"):
        mc_bench.threshold(session, mc_bench.AFTER, trim_bench.code_bits([16] + [0] * 6), "case")


def test_point_names():
    assert mc_bench.point_name(1.2, 27.0) == "1v20_27"
    assert mc_bench.point_name(1.08, -40.0) == "1v08_m40"
    assert [mc_bench.point_name(*point) for point in mc_bench.POINTS] == mc_report.POINTS


def test_deck_has_one_slice_converter():
    lines = mc_bench.deck_lines("header.spice", "netlist.spice")
    assert f".include {mc_bench.ADC}" in lines
    assert not any(line.endswith("spice/adc.sp") for line in lines)
    text = mc_bench.ADC.read_text().lower()
    assert text.count(" slice\n") == 1
    assert ".subckt adc " in text
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(xmacro.xadc.xs1.qp)=0 v(xmacro.xadc.xs1.qn)=1.2"]


def test_one_slice_converter_follows_adc():
    """Every line of spice/adc.sp but slices 2 to 7 must be in benches/mc_adc.sp as it is."""
    root = mc_bench.ROOT
    full = [line.strip() for line in (root / "spice" / "adc.sp").read_text().splitlines()]
    reduced = {line.strip() for line in mc_bench.ADC.read_text().splitlines()}
    kept = [line for line in full if line and not line.startswith("*") and not line.lower().startswith(
        tuple(f"xs{k} " for k in range(2, 8)))]
    assert [line for line in kept if line not in reduced] == []


def write_sample(folder, number, offset, code, errors, worst=None):
    sample = folder / "spec" / "mc" / f"tt_sample_{number}"
    sample.mkdir(parents=True)
    record = {"seed": str(number), "slice": 1, "code": code, "offset_before_mv": offset,
              "error_mv": dict(zip(mc_report.POINTS, errors)),
              "threshold_error_mv": max(abs(value) for value in errors) if worst is None else worst}
    (sample / "mc_result.json").write_text(json.dumps(record))
    return sample


def test_report_known_run(tmp_path):
    run = tmp_path / "run"
    write_sample(run, 1, 12.0, 13, [1.0, -2.0, 3.0, -4.5, 0.5])
    write_sample(run, 2, -20.0, 21, [-6.0, 2.0, 1.0, 0.0, 0.2])
    markdown, plot = tmp_path / "mc.md", tmp_path / "mc.png"
    code = mc_report.main([str(run), "--command", "make mc", "--markdown", str(markdown), "--plot", str(plot)])
    assert code == 0
    text = markdown.read_text()
    assert "| worst threshold error after trim (limit 12.5 mV) | 6.0 mV, sample 2 |" in text
    assert "| largest offset before trim | -20.0 mV |" in text
    assert "| 1 | 12.0 | 13 | 1.0 | -2.0 | 3.0 | -4.5 | 0.5 | 4.5 |" in text
    assert "| codes chosen | 13 to 21 |" in text
    assert "Run: `make mc`, corner tt" in text
    assert 0 < plot.stat().st_size < 100_000


def test_report_worst_in_other_order(tmp_path):
    run = tmp_path / "run"
    write_sample(run, 1, -3.0, 15, [-6.0, 2.0, 1.0, 0.0, 0.2])
    write_sample(run, 2, 2.0, 16, [1.0, -2.0, 3.0, 13.5, 0.5])
    corner, samples, failures = mc_report.read_run(run)
    figures = mc_report.summary(samples)
    assert (corner, failures) == ("tt", [])
    assert figures["worst_sample"] == 2
    assert figures["worst_mv"] == pytest.approx(13.5)
    assert figures["over"] == [2]


def test_report_failed_sample(tmp_path, capsys):
    run = tmp_path / "run"
    write_sample(run, 1, 12.0, 13, [1.0, -2.0, 3.0, -4.5, 0.5])
    (run / "spec" / "mc" / "tt_sample_2").mkdir()
    markdown, plot = tmp_path / "mc.md", tmp_path / "mc.png"
    code = mc_report.main([str(run), "--command", "make mc", "--markdown", str(markdown), "--plot", str(plot)])
    assert code == 1
    assert "tt_sample_2: no mc_result.json" in markdown.read_text()
    assert "samples that ran to the end | 1 of 2" in markdown.read_text()


@pytest.mark.parametrize("damage", ["json", "point", "nan", "worst", "code"])
def test_report_garbled_sample(tmp_path, damage):
    run = tmp_path / "run"
    sample = write_sample(run, 1, 12.0, 13, [1.0, -2.0, 3.0, -4.5, 0.5])
    path = sample / "mc_result.json"
    record = json.loads(path.read_text())
    if damage == "json":
        path.write_text(path.read_text()[:-10])
    else:
        if damage == "point":
            del record["error_mv"]["1v32_85"]
        elif damage == "nan":
            record["offset_before_mv"] = float("nan")
        elif damage == "worst":
            record["threshold_error_mv"] = 9.0
        else:
            record["code"] = 32
        path.write_text(json.dumps(record))
    corner, samples, failures = mc_report.read_run(run)
    assert samples == [] and len(failures) == 1


def test_report_missing_run(tmp_path):
    code = mc_report.main([str(tmp_path / "none"), "--command", "make mc", "--markdown", str(tmp_path / "mc.md"),
                           "--plot", str(tmp_path / "mc.png")])
    assert code == 1
    assert not (tmp_path / "mc.md").exists()
