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


def test_drift_fit_through_three_temperatures():
    temps = [-40.0, 27.0, 85.0]
    tc1, tc2 = 1.2e-3, 2.0e-6
    units = [2e-3 * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2) for t in temps]
    assert model_bench.fit_drift(temps, units) == pytest.approx((tc1, tc2), rel=1e-6)
    with pytest.raises(ValueError):
        model_bench.fit_drift([-40.0, 25.0, 85.0], units)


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
