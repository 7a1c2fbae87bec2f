import pathlib

import numpy as np
import pytest

import testmode_report as report

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
FIRST_EDGE = 2e-9
VDD = 1.2
DELAY = 100e-12
EDGE = 50e-12

# codes and word of the datasheet's test-mode figure (offsets +12, -7, +3, -1, +24, -17, +6 mV)
SHEET_CODES = [13, 17, 15, 16, 10, 20, 14]
SHEET_WORD = 0x3A8A83E2D


def digital(t, changes, initial=0):
    """A logic level with 50 ps ramps: changes are (time, level) pairs in order."""
    points_t, points_v = [t[0]], [initial * VDD]
    level = initial
    for when, new in changes:
        points_t += [when, when + EDGE]
        points_v += [level * VDD, new * VDD]
        level = new
    points_t.append(t[-1])
    points_v.append(level * VDD)
    return np.interp(t, points_t, points_v)


def search_path(final):
    """Search register after edge 2 and after each of the five steps."""
    path = []
    for step in range(6):
        kept = (final >> (5 - step)) << (5 - step)
        path.append(kept | (1 << (4 - step) if step < 5 else 0))
    return path


def bench_run(final_codes, test_edge=1, done_edge=52, sdo_bits=None, cycles=95):
    """Waveforms of the bench around an ideal logic; TEST rises half a period after edge test_edge."""
    t = np.arange(0, FIRST_EDGE + cycles * PERIOD, 20e-12)
    edges = FIRST_EDGE + PERIOD * np.arange(cycles)
    clock = np.zeros_like(t)
    for edge in edges:
        clock = np.maximum(clock, np.interp(t, [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2,
                                                edge + PERIOD / 2 + EDGE / 2], [0, VDD, VDD, 0], left=0, right=0))
    zero = test_edge + 1
    launch = {n: edges[zero + n] + DELAY for n in range(done_edge + 40)}

    # TRIM: the fuses (code 16) before the synchroniser, then 0, then the search
    paths = [search_path(code) for code in final_codes]
    words = [sum(16 << (5 * index) for index in range(7)), 0]
    times = [launch[1]]
    for step in range(6):
        words.append(sum(path[step] << (5 * index) for index, path in enumerate(paths)))
        times.append(launch[done_edge - 10 * (5 - step)])
    data = {"time": t, "v(clk)": clock,
            "v(test)": digital(t, [(edges[test_edge] + PERIOD / 2, 1)]),
            "v(done)": digital(t, [(launch[done_edge], 1)])}
    for bit in range(35):
        levels = [(word >> bit) & 1 for word in words]
        changes = [(when, level) for when, level in zip(times, levels[1:])]
        data[f"v(xmacro.t{bit})"] = digital(t, changes, levels[0])

    final_word = words[-1]
    if sdo_bits is None:
        sdo_bits = [(final_word >> bit) & 1 for bit in range(35)]
    sdo_changes = [(launch[done_edge + index], bit) for index, bit in enumerate(sdo_bits)]
    sdo_changes.append((launch[done_edge + 35], 0))
    data["v(sdo)"] = digital(t, sdo_changes)
    return data


def write(path, data):
    names = report.SIGNALS
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")
    return path


def test_sheet_codes_known_answer():
    result = report.sequence(bench_run(SHEET_CODES))
    assert result["sdo_codes"] == SHEET_CODES
    assert sum(bit << index for index, bit in enumerate(result["sdo"])) == SHEET_WORD
    assert result["done_edge"] == 52
    assert result["edge_zero"] == pytest.approx(FIRST_EDGE + 2 * PERIOD, abs=5e-12)
    assert result["done_rise"] == pytest.approx(FIRST_EDGE + 54 * PERIOD + DELAY + EDGE / 2, abs=5e-12)
    # slice 1 ends on 13 = 01101: bit 4 cleared, 3 and 2 kept, 1 cleared, 0 kept
    assert [step["codes"][0] for step in result["steps"]] == [16, 8, 12, 14, 13, 13]
    assert [step["edge"] for step in result["steps"]] == [2, 12, 22, 32, 42, 52]


def test_report_prints_steps_done_and_word(tmp_path, capsys):
    report.main([str(write(tmp_path / "testmode.txt", bench_run(SHEET_CODES)))])
    out = capsys.readouterr().out
    assert "DONE rises after edge 52" in out
    assert "slice 5: fuse bits 20 to 24, edges 73 to 77: 0 1 0 1 0  code 10" in out
    assert f"(word 0x{SHEET_WORD:09x})" in out
    assert "trim_code_s6 = 20" in out
    assert "1      4      12   8 01000  24 11000" in out


def test_sdo_in_reverse_order_disagrees_with_search(tmp_path, capsys):
    word = sum(code << (5 * index) for index, code in enumerate(SHEET_CODES))
    reversed_bits = [(word >> (34 - bit)) & 1 for bit in range(35)]
    path = write(tmp_path / "testmode.txt", bench_run(SHEET_CODES, sdo_bits=reversed_bits))
    with pytest.raises(SystemExit, match="SDO carries codes"):
        report.main([str(path)])


def test_search_from_a_later_edge_is_reported():
    result = report.sequence(bench_run(SHEET_CODES, test_edge=2))
    assert result["done_edge"] == 52
    late = report.sequence(bench_run(SHEET_CODES, done_edge=53))
    _, problems = report.report(late)
    assert late["done_edge"] == 53
    assert any("edge 53" in problem for problem in problems)


def test_code_that_skips_a_step_fails():
    data = bench_run(SHEET_CODES)
    # bit 4 of slice 2 drops after edge 35, which no step of the search can do
    t = data["time"]
    data["v(xmacro.t9)"] = np.where(t > FIRST_EDGE + 37 * PERIOD, 0.0, data["v(xmacro.t9)"])
    with pytest.raises(report.SequenceError, match="slice 2"):
        report.sequence(data)


def test_trim_at_mid_rail_fails():
    data = bench_run(SHEET_CODES)
    data["v(xmacro.t0)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(report.SequenceError, match="TRIM.0. is undecided"):
        report.sequence(data)


def test_done_never_rising_fails():
    data = bench_run(SHEET_CODES)
    data["v(done)"] = np.zeros_like(data["time"])
    with pytest.raises(report.SequenceError, match="DONE never rises"):
        report.sequence(data)


def test_test_on_a_clock_edge_fails():
    data = bench_run(SHEET_CODES)
    t = data["time"]
    data["v(test)"] = digital(t, [(FIRST_EDGE + 2 * PERIOD - EDGE / 2, 1)])
    with pytest.raises(report.SequenceError, match="edge 0 is not known"):
        report.sequence(data)


def test_run_cut_before_the_last_bit_fails():
    data = bench_run(SHEET_CODES)
    keep = data["time"] < FIRST_EDGE + 70 * PERIOD
    with pytest.raises(ValueError):
        report.sequence({name: wave[keep] for name, wave in data.items()})


@pytest.mark.parametrize("case", ["wrdata_text_field.txt", "wrdata_empty.txt", "ramp_codes.txt", "absent.txt"])
def test_missing_or_garbled_file_fails(case):
    with pytest.raises(ValueError):
        report.main([str(CASES / case)])


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "testmode.txt", bench_run(SHEET_CODES))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        report.main([str(path)])
