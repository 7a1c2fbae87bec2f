import math

import numpy as np
import pytest

import model_bench

CASES = "tests/cases"


def test_pedestal_fit_on_a_known_line():
    applied = [0.0, 0.15, -0.15]
    held = [-0.0002, 0.15 * (1 - 0.012) - 0.0002, -0.15 * (1 - 0.012) - 0.0002]
    offset, gain = model_bench.fit_pedestal(applied, held)
    assert offset == pytest.approx(-0.0002, abs=1e-9)
    assert gain == pytest.approx(-0.012, abs=1e-9)


def test_line_fit_needs_two_distinct_points():
    with pytest.raises(ValueError):
        model_bench.fit_line([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(ValueError):
        model_bench.fit_line([1.0, 2.0, 3.0], [2.0, 3.0])
    with pytest.raises(ValueError):
        model_bench.fit_line([1.0, float("nan")], [2.0, 3.0])


def test_decision_fit_on_a_known_law():
    overdrives = np.array([20e-3, 10e-3, -5e-3, 2e-3, -1e-3, 0.5e-3, 40e-3])
    times = 0.5e-9 + 0.07e-9 * np.log(1e-3 / np.abs(overdrives))
    t0, tau, fastest = model_bench.fit_decision(overdrives, times)
    assert t0 == pytest.approx(0.5e-9, rel=1e-6)
    assert tau == pytest.approx(0.07e-9, rel=1e-6)
    assert fastest == pytest.approx(times[-1])


def test_decision_fit_refuses_a_falling_law_and_too_few_points():
    overdrives = np.array([10e-3, 5e-3, 2e-3, 1e-3])
    with pytest.raises(ValueError):
        model_bench.fit_decision(overdrives, 0.5e-9 - 0.07e-9 * np.log(1e-3 / overdrives))
    with pytest.raises(ValueError):
        model_bench.fit_decision([30e-3, 40e-3, 50e-3], [1e-10, 1e-10, 1e-10])


def test_worst_difference_in_both_orders():
    first = [0.010, -0.0501, 0.1]
    second = [0.011, -0.0475, 0.1]
    assert model_bench.worst_difference(first, second) == pytest.approx(2.6e-3)
    assert model_bench.worst_difference(second, first) == pytest.approx(2.6e-3)
    assert model_bench.worst_difference(first[::-1], second[::-1]) == pytest.approx(2.6e-3)
    with pytest.raises(ValueError):
        model_bench.worst_difference(first, second[:2])


def test_track_parameters_from_a_bench_log():
    text = open(f"{CASES}/track_run.log").read()
    values = model_bench.track_parameters(text)
    assert values["track_bandwidth"] == pytest.approx(787.342e6)
    assert values["lck_delay"] == pytest.approx(0.816719e-9)
    assert values["track_delay"] == pytest.approx(0.665005e-9)
    assert values["pedestal_gain"] == pytest.approx(-0.011931, abs=1e-6)
    assert values["pedestal_offset"] == pytest.approx(-0.0671e-3, abs=1e-6)


def test_track_log_without_pedestal_or_bandwidth_fails():
    text = open(f"{CASES}/track_run.log").read()
    with pytest.raises(model_bench.BenchError):
        model_bench.track_parameters(text.replace("ped_held", "ped_hold", 1))
    with pytest.raises(model_bench.BenchError):
        model_bench.track_parameters(text.replace("bw_mhz =", "bw_mhz_x =", 1))


def test_noise_parameters():
    assert model_bench.noise_parameters("vn_in_mv = 1.351\n")["noise_rms"] == pytest.approx(1.351e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_parameters("vn_in_mv = nan\n")


def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model_bench.PARAMETERS}
    model_bench.write_parameters(tmp_path / "full.params", values, ["test"])
    written = (tmp_path / "full.params").read_text().split("\n")
    assert sum(1 for line in written if line and not line.startswith("#")) == len(model_bench.PARAMETERS)
    del values["unit_tc2"]
    with pytest.raises(model_bench.BenchError):
        model_bench.write_parameters(tmp_path / "short.params", values, ["test"])


# end codes, drift law and decision law
TAPS = np.array([-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15])
OFFSETS = np.array([12e-3, -3e-3, 0.4e-3, -25e-3, 7e-3, 1e-3, -9e-3])
UNITS = np.array([2.0e-3, 2.1e-3, 1.95e-3, 2.04e-3, 1.9e-3, 2.2e-3, 2.05e-3])


def at_input(code, offset=-0.1e-3, gain=-0.012):
    return (TAPS + OFFSETS + UNITS * (2 * code - 31) - offset) / (1 + gain)


def test_slice_fit_from_end_codes():
    offsets, units = model_bench.fit_slices(at_input(0), at_input(31), TAPS, -0.1e-3, -0.012)
    assert offsets == pytest.approx(OFFSETS, abs=1e-12)
    assert units == pytest.approx(UNITS, rel=1e-9)
    # the pedestal comes out before the fit: leaving it in moves slice 1's offset by -1.57 mV
    wrong, _ = model_bench.fit_slices(at_input(0), at_input(31), TAPS, 0.0, 0.0)
    assert wrong[0] - OFFSETS[0] == pytest.approx(-1.575e-3, abs=0.001e-3)


def test_slice_fit_refuses_short_or_swapped_codes():
    with pytest.raises(ValueError):
        model_bench.fit_slices(at_input(0)[:6], at_input(31)[:6], TAPS[:6], 0.0, 0.0)
    with pytest.raises(ValueError):
        model_bench.fit_slices(at_input(31), at_input(0), TAPS, 0.0, 0.0)
    with pytest.raises(ValueError):
        model_bench.fit_slices([float("nan")] * 7, at_input(31), TAPS, 0.0, 0.0)


def test_end_code_windows_are_centred_on_the_foretold_thresholds():
    centers = model_bench.foretell(TAPS, [16, 9, 31, 0, 16, 16, 16], 2e-3, 0.0, 0.0, 0)
    assert centers[0] == pytest.approx(-0.15 - 31 * 2e-3)
    assert centers[1] == pytest.approx(-0.10 - 17 * 2e-3)
    assert centers[2] == pytest.approx(-0.05 - 61 * 2e-3)
    assert centers[3] == pytest.approx(0.0 + 1 * 2e-3)


GRID = [(supply, temp) for supply in (1.08, 1.2, 1.32) for temp in (-40.0, 27.0, 85.0)]
TERMS = {"tc1": -2.1e-3, "tc2": 3e-6, "vc": 0.45, "tvc": -1.5e-3}


def test_drift_fit_on_a_known_law():
    points = {point: 1.7 * model_bench.drift_ratio(TERMS, *point) for point in GRID}
    terms, residual = model_bench.fit_drift(points)
    assert terms == pytest.approx(TERMS, rel=1e-6)
    assert residual < 1e-12
    assert model_bench.drift_ratio(terms, 1.32, -40.0) == pytest.approx(1 + 0.12 * 0.45 + 67 * 2.1e-3
                                                                      + 67**2 * 3e-6 + 67 * 0.12 * 1.5e-3)


def test_drift_fit_needs_the_reference_and_a_grid():
    points = {point: 1.0 + 0.01 * index for index, point in enumerate(GRID)}
    with pytest.raises(ValueError):
        model_bench.fit_drift({point: value for point, value in points.items() if point != (1.2, 27.0)})
    with pytest.raises(ValueError):
        model_bench.fit_drift({point: value for point, value in points.items() if point[0] == 1.2})
    with pytest.raises(ValueError):
        model_bench.fit_drift({**points, (1.08, 85.0): float("nan")})


def test_trim_step_points_and_drift_from_a_block_log():
    gains, steps = model_bench.trim_step_points(open(f"{CASES}/model_trim_step.log").read())
    assert len(gains) == 9
    assert gains[(1.32, -40.0)] == pytest.approx(1.96759)
    assert steps[(1.2, 27.0)] == pytest.approx(3.70648e-3)
    values, residual = model_bench.drift_parameters(gains, steps)
    offset_terms = {term: values[f"offset_{term}"] for term in model_bench.DRIFT_TERMS}
    unit_terms = {term: values[f"unit_{term}"] for term in model_bench.DRIFT_TERMS}
    # the offset follows the inverse of the preamp gain: 13% smaller at 1.32 V -40 C
    assert model_bench.drift_ratio(offset_terms, 1.32, -40.0) == pytest.approx(1.65957 / 1.96759, abs=residual)
    assert model_bench.drift_ratio(offset_terms, 1.08, 85.0) == pytest.approx(1.65957 / 1.44529, abs=residual)
    assert model_bench.drift_ratio(unit_terms, 1.32, -40.0) == pytest.approx(3.97219 / 3.70648, abs=residual)
    assert residual < 0.01


def test_trim_step_log_garbled_or_short_fails():
    text = open(f"{CASES}/model_trim_step.log").read()
    for broken in (text.replace("gain 1.65957", "gain nan"),
                   text.replace("step_mv 3.70648", "step_mv 3.70.648"),
                   text.replace("point supply 1.2 temp 27 ", "point supply 1.2 temp 25 "),
                   text + "point supply 1.08 temp -40 gain 1.9 step_mv 3.0\n",
                   text.replace("gain 1.90186", "gain -1.90186")):
        with pytest.raises(model_bench.BenchError):
            model_bench.trim_step_points(broken)


def test_decision_points_from_the_bench_copy():
    overdrives, times = model_bench.decision_points(open(f"{CASES}/model_decision.log").read())
    assert len(overdrives) == 18
    assert overdrives[0] == pytest.approx(0.3e-3) and overdrives[1] == pytest.approx(-0.3e-3)
    assert times[6] == pytest.approx(1.14415e-9)
    t0, tau, fastest = model_bench.fit_decision(overdrives, times)
    assert t0 == pytest.approx(1.142e-9, abs=0.002e-9)
    assert tau == pytest.approx(0.160e-9, abs=0.002e-9)
    assert fastest == pytest.approx(0.770558e-9)


def test_decision_points_missing_or_garbled_fail():
    text = open(f"{CASES}/model_decision.log").read()
    for broken in (text.replace("decision overdrive 0.001 instance 4n ns 1.13267\n", ""),
                   text.replace("instance 4n ns 1.13267", "instance 4n ns 1.132.67"),
                   text.replace("instance 4n ns 1.13267", "instance 4n ns -1.13267"),
                   text + "decision overdrive 0.001 instance 4n ns 1.13\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.decision_points(broken)


def test_decision_fit_refuses_points_under_the_bench_bin():
    overdrives = np.array([0.1e-3, -0.1e-3, 1e-3, -1e-3, 10e-3, -10e-3])
    times = 1.1e-9 + 0.15e-9 * np.log(1e-3 / np.abs(overdrives))
    with pytest.raises(ValueError):
        model_bench.fit_decision(overdrives, times)
    t0, tau, _ = model_bench.fit_decision(overdrives * 3, times)
    assert tau == pytest.approx(0.15e-9) and t0 == pytest.approx(1.1e-9 + 0.15e-9 * math.log(3))


def test_decision_deck_runs_each_overdrive():
    deck = model_bench.decision_deck(open("benches/decision.sp").read())
    assert "foreach level 0.0003 0.001 0.01" in deck
    assert deck.count("tran 5p 7.4n 0 20p") == 1 and deck.count("tran 5p 11.5n 0 20p") == 1
    assert "t_decide_ns" not in deck and deck.rstrip().endswith(".end")
    assert "const.guess[index] - 24m" in deck and "const.step < 9" in deck and "> 23.9m" in deck
    assert 48e-3 / 2**9 == pytest.approx(model_bench.DECISION_BIN)
    with pytest.raises(model_bench.BenchError):
        model_bench.decision_deck(open("benches/decision.sp").read().replace("* 1 mV past", "* one mV past"))


def test_worst_agreement_over_points_in_both_orders():
    small = ((1.2, 27.0), [0.010, 0.050], [0.0105, 0.0495])
    large = ((1.32, -40.0), [0.010, 0.050], [0.0100, 0.0528])
    assert model_bench.worst_agreement([small, large]) == (pytest.approx(2.8e-3), (1.32, -40.0))
    assert model_bench.worst_agreement([large, small]) == (pytest.approx(2.8e-3), (1.32, -40.0))
    with pytest.raises(ValueError):
        model_bench.worst_agreement([])


def test_compare_points_for_a_sample_and_the_nominal_run():
    base = {"SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}
    assert model_bench.compare_points({**base, "SIGNOFF_SEED": "2"}) == (
        [(1.2, 27.0), (1.32, -40.0), (1.08, 85.0)], True)
    assert model_bench.compare_points({**base, "SIGNOFF_SEED": ""}) == ([(1.08, -40.0)], False)
    for broken in (base, {**base, "SIGNOFF_SEED": "two"}, {"SIGNOFF_SEED": "", "SIGNOFF_VDD": "1.08"}):
        with pytest.raises(model_bench.BenchError):
            model_bench.compare_points(broken)


HEADER = """* tt sample 1
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.option seed=1 method=gear
.temp 27
.param vdd=1.2
.param vddd=1.2
"""


def test_header_must_match_the_kind_of_run():
    model_bench.check_header(HEADER, True)
    model_bench.check_header(HEADER.replace("_mismatch", ""), False)
    for text, sample in ((HEADER, False), (HEADER.replace("_mismatch", ""), True),
                         (HEADER.replace("mos_tt_mismatch\n.lib /kit/cornerMOShv.lib mos_tt_mismatch", "mos_tt"), True),
                         ("* empty\n", False)):
        with pytest.raises(model_bench.BenchError):
            model_bench.check_header(text, sample)


def test_header_at_another_point():
    moved = model_bench.point_header(HEADER, 1.32, -40.0)
    assert ".temp -40\n" in moved and ".param vdd=1.32\n" in moved and ".param vddd=1.32\n" in moved
    assert ".temp 27" not in moved and "mos_tt_mismatch" in moved
    with pytest.raises(model_bench.BenchError):
        model_bench.point_header(HEADER.replace(".temp 27\n", ""), 1.32, -40.0)
    assert model_bench.point_name(1.08, -40.0) == "1p08V_m40C"


def test_stage_arguments_with_negative_values():
    taps = np.array([-0.15, -0.1, 0.0, 0.05])
    assert [float(value) for value in model_bench.number_list(taps).split(",")] == taps.tolist()
    arguments = model_bench.argument_parser().parse_args(
        ["--stage=trimmed", "--supply=1.32", "--temp=-40.0", f"--taps={model_bench.number_list(taps)}",
         "--pedestal-offset=-0.000158", "--word=0101"])
    assert arguments.taps.split(",")[0] == "-0.15" and arguments.temp == -40.0
    assert arguments.pedestal_offset == pytest.approx(-0.158e-3)
    with pytest.raises(SystemExit):
        model_bench.argument_parser().parse_args(["--stage", "trimmed", "--taps", "-0.15,0.1"])
