import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import stress

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LISTING = CASES / "stress_listing.txt"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def write_raw(path, nets, columns, points=None):
    """An ngspice binary raw file of node voltages, time first."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    count = len(columns[0])
    lines = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(nets) + 1}", f"No. Points: {points or count}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\tv({net})\tvoltage" for index, net in enumerate(nets)]
    data = np.column_stack([np.linspace(0, 1e-9, count)] + columns).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def case_waves(well=0.0, out_high=1.0):
    """Nets of the listed case: two inverters in a row, the second NMOS in the p-well pw."""
    nets = ["in", "x1.out", "vdd", "out", "pw"]
    columns = [
        [0.0, 1.2, 0.0],
        [1.2, 0.0, 1.2],
        [1.2, 1.2, 1.2],
        [0.0, out_high, 0.0],
        [well, well, well],
    ]
    return nets, columns


def run(tmp_path, capsys, nets, columns, listing=LISTING):
    raw = tmp_path / "case.raw"
    write_raw(raw, nets, columns)
    code = stress.main(["--raw", str(raw), "--listing", str(listing)])
    return code, capsys.readouterr()


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_listing_devices_and_well():
    cards = stress.listing_cards(LISTING.read_text())
    devices = stress.mos_devices(cards)
    assert devices["x2.xmn"] == {"d": "out", "g": "x1.out", "s": "0", "b": "pw"}
    assert sorted(devices) == ["x1.xmn", "x1.xmp", "x2.xmn", "x2.xmp"]
    assert stress.isolated_wells(cards) == {"x2.xiso": {"isosub": "pw", "nwell": "vdd", "bn": "0"}}


def test_under_the_rule(tmp_path, capsys):
    code, output = run(tmp_path, capsys, *case_waves())
    values = figures(output.out)
    assert code == 0
    assert values["vmax_v"] == pytest.approx(1.2, abs=1e-9)
    assert values["devices_over"] == 0
    assert values["iso_forward"] == 0
    assert "over" not in output.out.split("checked")[0]


def test_known_worst_pair(tmp_path, capsys):
    # x2.xmn: gate at 1.2 V against its p-well at -0.6 V
    code, output = run(tmp_path, capsys, *case_waves(well=-0.6))
    values = figures(output.out)
    assert code == 0
    assert values["vmax_v"] == pytest.approx(1.8, abs=1e-9)
    assert values["devices_over"] == 1
    assert "over 1.5 V: x2.xmn gb 1.800 V" in output.out


def test_sign_of_a_pair(tmp_path):
    devices = {"m": {"d": "a", "g": "b", "s": "c", "b": "c"}}
    voltages = {"a": np.array([0.0, -0.4]), "b": np.array([0.2, 0.3]), "c": np.array([1.0, 1.2])}
    assert stress.device_stress(devices, voltages) == {"m": ("ds", pytest.approx(1.6))}
    voltages["a"] = np.array([2.6, 0.0])
    assert stress.device_stress(devices, voltages) == {"m": ("dg", pytest.approx(2.4))}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_both_orders(tmp_path, capsys, reverse):
    cards = [
        "1 : n.xa.nsg13_lv_nmos a g 0 0 xa:sg13g2_lv_nmos_psp w=1e-6",
        "2 : n.xb.nsg13_lv_pmos b g 0 0 xb:sg13g2_lv_pmos_psp w=1e-6",
    ]
    listing = tmp_path / "listing.txt"
    listing.write_text("\n".join(reversed(cards) if reverse else cards) + "\n")
    nets = ["a", "b", "g"]
    columns = [[0.0, 1.7], [2.1, 0.0], [0.0, 0.0]]
    code, output = run(tmp_path, capsys, nets, columns, listing=listing)
    values = figures(output.out)
    assert code == 0
    assert values["vmax_v"] == pytest.approx(2.1, abs=1e-9)
    assert values["devices_over"] == 2
    lines = [line for line in output.out.splitlines() if line.startswith("over")]
    assert lines[0].startswith("over 1.5 V: xb d")
    assert lines[1].startswith("over 1.5 V: xa d")
    assert "1.700 V" in lines[1]


def test_forward_biased_well(tmp_path, capsys):
    code, output = run(tmp_path, capsys, *case_waves(well=1.5))
    values = figures(output.out)
    assert code == 0
    assert values["devices_over"] == 0
    assert values["iso_forward"] == 1
    assert "forward-biased isolbox: x2.xiso 0.300 V" in output.out


def test_substrate_above_well(tmp_path, capsys):
    nets, columns = case_waves()
    columns[2] = [1.2, -0.2, 1.2]
    code, output = run(tmp_path, capsys, nets, columns)
    assert code == 0
    assert figures(output.out)["iso_forward"] == 1
    assert "forward-biased isolbox: x2.xiso 0.200 V" in output.out


def test_missing_node_fails(tmp_path, capsys):
    nets, columns = case_waves()
    code, output = run(tmp_path, capsys, nets[:-1], columns[:-1])
    assert code == 1
    assert "net pw is not in the waveform file" in output.err
    assert "vmax_v" not in output.out


@pytest.mark.parametrize("damage", ["empty", "truncated", "nan", "header", "text"])
def test_bad_waveform_fails(tmp_path, capsys, damage):
    raw = tmp_path / "case.raw"
    nets, columns = case_waves()
    write_raw(raw, nets, columns)
    blob = raw.read_bytes()
    if damage == "empty":
        raw.write_bytes(b"")
    elif damage == "truncated":
        raw.write_bytes(blob[:-5])
    elif damage == "nan":
        columns[1][1] = float("nan")
        write_raw(raw, nets, columns)
    elif damage == "header":
        raw.write_bytes(blob.replace(b"No. Points: 3", b"No. Points: 4"))
    else:
        raw.write_text("time v(in)\n0 0\n1e-9 1.2\n")
    code = stress.main(["--raw", str(raw), "--listing", str(LISTING)])
    assert code == 1
    assert "vmax_v" not in capsys.readouterr().out


def test_listing_without_devices_fails(tmp_path, capsys):
    listing = tmp_path / "listing.txt"
    listing.write_text("   1 : r1 a 0 1k\n   2 : .end\n")
    nets, columns = case_waves()
    code, output = run(tmp_path, capsys, nets, columns, listing=listing)
    assert code == 1
    assert "no sg13_lv MOS device" in output.err


def test_missing_listing_fails(tmp_path, capsys):
    nets, columns = case_waves()
    code, output = run(tmp_path, capsys, nets, columns, listing=tmp_path / "none.txt")
    assert code == 1


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the kit")
def test_on_ngspice_output(tmp_path, capsys):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = ["set ng_nomodcheck"] + [f"osdi {kit / 'osdi' / name}" for name in KIT_OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath {kit / 'models'} )")
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    shutil.copy(CASES / "stress_devices.cir", tmp_path)
    done = subprocess.run(["ngspice", "-b", "stress_devices.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    code = stress.main(["--raw", str(tmp_path / "case.raw"), "--listing", str(tmp_path / "listing.txt")])
    output = capsys.readouterr()
    values = figures(output.out)
    assert code == 0, output.err
    assert values["vmax_v"] == pytest.approx(2.0, abs=2e-3)
    assert values["devices_over"] == 1
    assert "over 1.5 V: xhot gb 2.00" in output.out
    assert values["iso_forward"] == 1
    assert "forward-biased isolbox: xleak 0.300 V" in output.out
