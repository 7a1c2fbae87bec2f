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
              "threshold_error_mv": max(abs(value) for value in errors) if worst is None else worst,
              "resolution_mv": {"offset_before_mv": 0.625, "error_mv": 0.625}}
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
    assert "| worst threshold error after trim (limit 12.5 mV) | 6.00 mV, sample 2 |" in text
    assert "| largest offset before trim | -20.00 mV |" in text
    assert "| 1 | 12.00 | 13 | 1.00 | -2.00 | 3.00 | -4.50 | 0.50 | 4.50 |" in text
    assert "in a bin of 0.625 mV" in text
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


@pytest.mark.parametrize("damage", ["json", "point", "nan", "worst", "code", "resolution", "zero resolution"])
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
        elif damage == "resolution":
            del record["resolution_mv"]
        elif damage == "zero resolution":
            record["resolution_mv"]["error_mv"] = 0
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


# figures at the far edge of their bins
@pytest.mark.parametrize("true_mv, edge_mv", [(7.3, 7.5), (-7.3, -7.5), (-31.0, -31.25), (0.1, 0.625)])
def test_offset_is_the_far_edge(true_mv, edge_mv):
    session = FakeSession(mc_bench.IDEAL + true_mv * 1e-3, WORD)
    found = mc_bench.threshold(session, mc_bench.BEFORE, WORD, "case")
    offset, _, _ = mc_bench.sample_figures(found, {"1v20_27": 0.0001})
    assert offset == pytest.approx(edge_mv)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_is_the_far_edge(order, sign):
    # 9.1 mV lies in the 8.75 to 9.375 mV bin
    true_mv = {"1v20_27": -4.1, "1v08_m40": 3.4, "1v32_m40": sign * 9.1, "1v08_85": 0.9, "1v32_85": -5.3}
    names = list(true_mv)[::order]
    errors = {}
    for name in names:
        session = FakeSession(mc_bench.IDEAL + true_mv[name] * 1e-3, WORD)
        errors[name] = mc_bench.threshold(session, mc_bench.AFTER, WORD, "case") - mc_bench.IDEAL
    _, errors_mv, worst = mc_bench.sample_figures(mc_bench.IDEAL, errors)
    assert worst == pytest.approx(9.375)
    assert errors_mv["1v32_m40"] == pytest.approx(sign * 9.375)
    assert errors_mv["1v20_27"] == pytest.approx(-4.375)
    assert errors_mv["1v08_85"] == pytest.approx(1.25)


@pytest.mark.parametrize("value, text", [(9.375, "9.38"), (-9.375, "-9.38"), (0.3125, "0.32"), (-4.375, "-4.38"),
                                         (6.0, "6.00"), (-0.001, "-0.01")])
def test_report_rounds_away_from_zero(value, text):
    assert mc_report.away(value) == text


def test_report_refuses_mixed_bins(tmp_path):
    run = tmp_path / "run"
    write_sample(run, 1, 12.0, 13, [1.0, -2.0, 3.0, -4.5, 0.5])
    sample = write_sample(run, 2, 2.0, 16, [1.0, -2.0, 3.0, 1.5, 0.5])
    record = json.loads((sample / "mc_result.json").read_text())
    record["resolution_mv"]["error_mv"] = 1.25
    (sample / "mc_result.json").write_text(json.dumps(record))
    with pytest.raises(mc_report.ReportError, match="different bins"):
        mc_report.read_run(run)
