import math
import os
import pathlib

import numpy as np
import pytest

import measure
from ngsession import NgSpice, NgSpiceError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TAU = 1e-9


# libngspice initialises once per process, so the tests share one instance
@pytest.fixture(scope="module")
def session():
    return NgSpice()


@pytest.fixture
def spice(session):
    session.reset()
    yield session
    session.reset()


def test_single_instance(session):
    assert NgSpice() is session
    assert any("num_threads" in line or "ngspice" in line for line in session.log().splitlines())


def test_rc_transient(spice):
    spice.source(CASES / "rc.cir")
    spice.run_tran(10e-12, 10e-9, max_step=10e-12)
    t = spice.vector("time")
    out = spice.vector("v(out)")
    assert np.array_equal(out, spice.vector("out"))
    assert t[-1] == pytest.approx(10e-9)

    # the pulse reaches 1 V half a picosecond after 1 ns
    step = 1.0005e-9
    values = measure.sample(t, out, [step + TAU, step + 3 * TAU])
    assert values[0] == pytest.approx(1 - math.exp(-1), rel=0.005)
    assert values[1] == pytest.approx(1 - math.exp(-3), rel=0.005)
    assert -TAU / math.log(1 - values[0]) == pytest.approx(TAU, rel=0.01)
    assert measure.bandwidth_from_step(t, out, 0.5e-9, 10e-9) == pytest.approx(
        1 / (2 * math.pi * TAU), rel=0.01
    )

    # the source delivers the charging current
    current = spice.vector("i(vin)")
    assert measure.sample(t, current, step + TAU) == pytest.approx(-math.exp(-1) / 1e3, rel=0.01)


def test_wrdata_round_trip(spice, tmp_path):
    spice.source(CASES / "rc.cir")
    spice.run_tran(50e-12, 4e-9)
    spice.cmd("set wr_singlescale")
    spice.cmd("set wr_vecnames")
    path = tmp_path / "rc.txt"
    spice.cmd(f"wrdata {path} v(in) v(out)")
    columns = measure.read_wrdata(path, ["time", "v(in)", "v(out)"])
    assert np.allclose(columns["time"], spice.vector("time"), rtol=1e-7, atol=0)
    assert np.allclose(columns["v(out)"], spice.vector("out"), rtol=1e-7, atol=1e-15)


def test_comparator_threshold_by_bisection(spice):
    spice.source(CASES / "comparator.cir")
    runs = []

    def decide(level):
        spice.alter("vin", "dc", level)
        spice.run_tran(10e-12, 2e-9)
        runs.append(level)
        return bool(spice.vector("out")[-1] > 0.6)

    threshold = measure.bisect(decide, -0.1, 0.1, 12, check_bracket=True)
    assert threshold == pytest.approx(12.3e-3, abs=0.1e-3)
    assert len(runs) == 14


def test_comparator_bank_in_parallel(spice):
    spice.source(CASES / "comparator_bank.cir")
    runs = []

    def decide_vector(levels):
        for index, level in enumerate(levels, start=1):
            spice.alter(f"vin{index}", "dc", level)
        spice.run_tran(10e-12, 0.2e-9)
        runs.append(levels)
        return [bool(spice.vector(f"out{index}")[-1] > 0.6) for index in (1, 2, 3)]

    found = measure.bisect_many(decide_vector, [-0.1, -0.05, 0.0], [0.0, 0.05, 0.1], 10)
    assert np.allclose(found, [-47e-3, 3e-3, 58e-3], atol=0.1e-3)
    assert len(runs) == 10


def test_syntax_error_raises(spice):
    with pytest.raises(NgSpiceError, match="syntax error|Error"):
        spice.source(CASES / "syntax_error.cir")

    # the library recovers and takes the next deck
    spice.reset()
    spice.source(CASES / "rc.cir")
    spice.run_tran(0.1e-9, 2e-9)
    assert spice.vector("out").size > 10


def test_bad_commands_raise(spice):
    with pytest.raises(NgSpiceError):
        spice.cmd("nosuchcommand 1 2 3")
    with pytest.raises(NgSpiceError):
        spice.cmd("op")
    with pytest.raises(FileNotFoundError):
        spice.source(CASES / "absent.cir")
    with pytest.raises(ValueError):
        spice.cmd("quit")

    spice.source(CASES / "rc.cir")
    with pytest.raises(NgSpiceError):
        spice.alter("vnosuch", "dc", 1.0)
    with pytest.raises(ValueError):
        spice.run_tran(1e-9, 1e-10)


def test_missing_vector_raises(spice):
    spice.source(CASES / "rc.cir")
    spice.run_tran(0.1e-9, 2e-9)
    with pytest.raises(NgSpiceError, match="nosuch"):
        spice.vector("v(nosuch)")
    spice.reset()
    with pytest.raises(NgSpiceError):
        spice.vector("out")


def test_circuit_from_lines(spice):
    spice.circuit(["divider", "V1 top 0 dc 1.2", "R1 top mid 3k", "R2 mid 0 1k"])
    spice.run_op()
    assert spice.value("mid") == pytest.approx(0.3, rel=1e-9)
    assert spice.value("i(v1)") == pytest.approx(-0.3e-3, rel=1e-9)


def test_adc_bridge_code_model(spice):
    spice.source(CASES / "adc_bridge.cir")
    spice.run_tran(0.1e-9, 20e-9)
    t = spice.vector("time")
    out = spice.vector("out")
    # high during the pulse top, low after it
    assert measure.sample(t, out, 5e-9) == pytest.approx(1.2, abs=1e-6)
    assert measure.sample(t, out, 15e-9) == pytest.approx(0.0, abs=1e-6)


def test_kit_nmos_operating_point(spice):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    spice.load_kit_models()
    spice.source(CASES / "nmos_op.cir")
    spice.run_op()
    on = -spice.value("i(vd)")
    assert 100e-6 < on < 1e-3

    spice.alter("vg", "dc", 0.0)
    spice.run_op()
    off = -spice.value("i(vd)")
    assert abs(off) < 1e-9


def test_kit_models_need_a_kit(session):
    with pytest.raises(NgSpiceError, match="nokit|ihp-sg13g2"):
        session.load_kit_models(pdk_root="/nokit")
