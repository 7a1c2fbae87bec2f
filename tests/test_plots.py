import math
import pathlib

import pytest

import plot_decision
import plot_ramp

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ramp_codes.txt: an ideal converter, clock edges at 2 + 4k ns, the ramp held at -175 mV for the four
# warm-up edges and then 50 mV up at each edge, so every code from 0 to 7 shows once
def test_ramp_points():
    source, code_list = plot_ramp.ramp_points(CASES / "ramp_codes.txt")
    assert source.size == 8
    assert source[0] == pytest.approx(-0.175)
    assert code_list.tolist() == list(range(8))


@pytest.mark.parametrize("case, message", [
    ("ramp_codes_garbled.txt", "non-numeric"),
    ("ramp_codes_no_d6.txt", "lacks"),
    ("absent.txt", "no wrdata file"),
])
def test_ramp_bad_input_fails(case, message):
    with pytest.raises(ValueError, match=message):
        plot_ramp.ramp_points(CASES / case)


def test_ramp_script_names_the_file(tmp_path):
    with pytest.raises(SystemExit, match="plot_ramp: .*ramp_codes_garbled.txt row 2"):
        plot_ramp.main([str(CASES / "ramp_codes_garbled.txt"), "run", str(tmp_path / "ramp.png")])
    assert not (tmp_path / "ramp.png").exists()


def test_decision_trials():
    overdrives, times = plot_decision.read_trials(CASES / "decision_trials.json")
    assert overdrives.size == times.size == 6
    assert overdrives[3] == -0.047
    assert times[3] == 3.95e-10


def test_decision_law():
    t0, tau, fastest = plot_decision.read_law(CASES / "decision_params.txt")
    assert (t0, tau, fastest) == (6.6e-10, 7.5e-11, 3.1e-10)
    assert plot_decision.fitted_time(-1e-3, t0, tau, fastest) == pytest.approx(t0)
    assert plot_decision.fitted_time(1e-4, t0, tau, fastest) == pytest.approx(t0 + tau * math.log(10))
    assert plot_decision.fitted_time(0.3, t0, tau, fastest) == fastest


@pytest.mark.parametrize("reader, case, message", [
    (plot_decision.read_trials, "decision_trials_garbled.json", "decision_times is not numeric"),
    (plot_decision.read_trials, "decision_trials_no_times.json", "lacks decision_times"),
    (plot_decision.read_trials, "decision_params.txt", "is not JSON"),
    (plot_decision.read_trials, "absent.json", "cannot open"),
    (plot_decision.read_law, "decision_params_missing.txt", "no value for decision_tau"),
    (plot_decision.read_law, "decision_params_garbled.txt", "decision_t0 is not a number"),
    (plot_decision.read_law, "absent.params", "cannot open"),
])
def test_decision_bad_input_fails(reader, case, message):
    with pytest.raises(ValueError, match=message):
        reader(CASES / case)


def test_decision_script_writes_a_small_png(tmp_path):
    png = tmp_path / "decision.png"
    plot_decision.main([str(CASES / "decision_trials.json"), str(CASES / "decision_params.txt"), "run", str(png)])
    assert 0 < png.stat().st_size < 60_000
    assert png.read_bytes().startswith(b"\x89PNG")
