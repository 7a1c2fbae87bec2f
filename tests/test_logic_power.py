import pathlib

import pytest

import logic_power

CASES = pathlib.Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "logic_power_report.txt").read_text()


def test_known_report():
    groups = logic_power.parse_power("[INFO ORD-0030] Using 1 thread(s).\n" + REPORT)
    assert groups["Total"][3] == pytest.approx(3.455390e-03)
    assert groups["Clock"][3] == pytest.approx(9.093608e-04)
    assert groups["Sequential"][0] == pytest.approx(1.877891e-03)
    assert groups["Total"][2] == pytest.approx(1.570134e-07)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Clock ", "Clocks "), "no line for \\['Clock'\\]"),
    (lambda text: text.replace("2.003591e-03", "2.0035x1e-03"), "cannot read"),
    (lambda text: text.replace("2.003591e-03", "4.003591e-03"), "sum to"),
    (lambda text: text.replace("5.424382e-04", "-5.424382e-04"), "out of range"),
    (lambda text: text.replace("9.093608e-04", "nan"), "out of range"),
    (lambda text: text + "Total 1 1 1 3 100%\n", "two lines"),
    (lambda text: "", "no line"),
])
def test_garbled_report_fails(change, message):
    with pytest.raises(logic_power.PowerError, match=message):
        logic_power.parse_power(change(REPORT))


def test_zero_power_fails():
    zero = "\n".join(f"{group} 0 0 0 0 0%" for group in logic_power.GROUPS)
    with pytest.raises(logic_power.PowerError, match="zero"):
        logic_power.parse_power(zero)


def test_modes_differ_only_in_test():
    mission, test = logic_power.MODES["mission"], logic_power.MODES["test"]
    assert mission["TEST"][1] == 0 and test["TEST"][1] == 1
    assert {key: value for key, value in mission.items() if key != "TEST"} == \
        {key: value for key, value in test.items() if key != "TEST"}
    text = logic_power.script("test", "typ.lib", pathlib.Path("results"), "x.sdc")
    assert "set_power_activity -input_ports [get_ports {TEST}] -activity 0.0 -duty 1.0" in text
    assert text.rstrip().endswith("report_power -digits 6")


def test_missing_flow_result_fails(tmp_path, capsys):
    assert logic_power.main(["--results", str(tmp_path), "--out", str(tmp_path / "power")]) == 1
    assert "run make flow first" in capsys.readouterr().err
