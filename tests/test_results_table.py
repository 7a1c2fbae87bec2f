import pathlib

import pytest

import results_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = str(CASES / "results_config.toml")
VALUES = CASES / "results_values.csv"


def rows_of(block):
    rows = {}
    for line in block.splitlines():
        if line.startswith("| ") and not line.startswith("| row "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


def make_table(values=VALUES):
    return results_table.table(CONFIG, results_table.read_values(values), "394d458", "signoff run x.toml")


def test_known_table():
    block = make_table()
    assert block.startswith(results_table.BEGIN) and block.endswith(results_table.END)
    assert "`signoff run x.toml` on commit 394d458" in block
    rows = rows_of(block)
    assert list(rows) == ["decision_time", "trim_reach", "threshold_error_mismatch", "offset_before_trim", "pedestal"]
    # row, figure, netlist, limit, unit, worst, tt, ss_hot, ff_cold, samples
    assert rows["decision_time"] == ["decision_time", "decision.t_decide_ns", "configured", "at most 1.6", "ns",
                                     "1.16", "0.48", "1.16", "0.29", ""]
    assert rows["trim_reach"][3:9] == ["at least 40", "mV", "59.7", "59.7", "", "65.3"]
    assert rows["threshold_error_mismatch"][5:] == ["8", "", "", "", "tt: 5, 8, 6"]
    assert rows["offset_before_trim"][3] == "reported"
    assert rows["offset_before_trim"][5] == "11.2 to 29.4"
    assert rows["pedestal"][2] == "model"
    assert rows["pedestal"][5:] == ["1.85", "", "1.85", "", ""]


def swapped(tmp_path, first, second):
    lines = VALUES.read_text().splitlines()
    a = next(index for index, line in enumerate(lines) if line.startswith(first))
    b = next(index for index, line in enumerate(lines) if line.startswith(second))
    fields_a, fields_b = lines[a].split(","), lines[b].split(",")
    fields_a[2], fields_b[2] = fields_b[2], fields_a[2]
    lines[a], lines[b] = ",".join(fields_a), ",".join(fields_b)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_worst_of_a_maximum_in_both_orders(tmp_path):
    path = swapped(tmp_path, "decision_time,tt", "decision_time,ss_hot")
    rows = rows_of(make_table(path))
    assert rows["decision_time"][5:9] == ["1.16", "1.16", "0.48", "0.29"]


def test_worst_of_a_minimum_in_both_orders(tmp_path):
    assert rows_of(make_table())["trim_reach"][5] == "59.7"
    path = swapped(tmp_path, "trim_reach,tt", "trim_reach,ff_cold")
    rows = rows_of(make_table(path))
    assert rows["trim_reach"][5:9] == ["59.7", "65.3", "", "59.7"]


def test_worst_sample_in_both_orders(tmp_path):
    path = swapped(tmp_path, "threshold_error_mismatch,tt sample 2", "threshold_error_mismatch,tt sample 3")
    assert rows_of(make_table(path))["threshold_error_mismatch"][5:] == ["8", "", "", "", "tt: 5, 6, 8"]


def edited(tmp_path, change):
    path = tmp_path / "values.csv"
    path.write_text(change(VALUES.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pedestal,ss_hot,1.85,mV,model\n", ""), "pedestal is not in"),
    (lambda text: text.replace("trim_reach,ff_cold,65.3,mV,configured\n", ""), "missing \\['ff_cold'\\]"),
    (lambda text: text.replace("tt sample 3,6,", "tt sample 4,6,"), "missing \\['tt sample 3'\\]"),
    (lambda text: text + "decision_time,ss_cold,0.9,ns,configured\n", "unexpected \\['ss_cold'\\]"),
    (lambda text: text + "sndr,ss_hot,19.1,dB,model\n", "rows not in"),
    (lambda text: text.replace("0.48,ns", "fail,ns"), "is 'fail'"),
    (lambda text: text.replace("0.48,ns", "nan,ns"), "cannot read"),
    (lambda text: text.replace("1.85,mV,model", "1.85,mV"), "4 fields"),
    (lambda text: text.replace("1.85,mV,model", "1.85,mV,"), "cannot read"),
    (lambda text: text.replace("0.29,ns", "0.29,ps"), "unit"),
    (lambda text: text.replace("row,where", "name,where"), "header"),
    (lambda text: text + "pedestal,ss_hot,1.9,mV,model\n", "twice"),
    (lambda text: "", "header is missing"),
])
def test_bad_values_fail(tmp_path, change, message):
    with pytest.raises(results_table.TableError, match=message):
        make_table(edited(tmp_path, change))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="no such file"):
        results_table.read_values(tmp_path / "values.csv")


def test_missing_config_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="no such file"):
        results_table.table(tmp_path / "none.toml", results_table.read_values(VALUES), "394d458", "x")


def document(tmp_path, middle):
    path = tmp_path / "doc.md"
    path.write_text("# title\n\nbefore\n\n" + middle + "\n\nafter\n")
    return path


def test_documents_written_between_markers(tmp_path):
    first = document(tmp_path, f"{results_table.BEGIN}\nold table\n{results_table.END}")
    second = tmp_path / "second.md"
    second.write_text(f"text\n{results_table.BEGIN}\n{results_table.END}\nend\n")
    status = results_table.main([str(VALUES), str(first), str(second), "--config", CONFIG,
                                 "--commit", "394d458", "--command", "signoff run x.toml"])
    assert status == 0
    text = first.read_text()
    assert text.startswith("# title\n\nbefore\n\n" + results_table.BEGIN)
    assert text.endswith(results_table.END + "\n\nafter\n")
    assert "old table" not in text and "| decision_time |" in text
    assert second.read_text().startswith("text\n" + results_table.BEGIN)
    assert second.read_text().endswith(results_table.END + "\nend\n")


@pytest.mark.parametrize("middle", ["no markers", f"{results_table.END}\n{results_table.BEGIN}",
                                    f"{results_table.BEGIN}\n{results_table.BEGIN}\n{results_table.END}"])
def test_bad_markers_fail_and_write_nothing(tmp_path, middle):
    good = tmp_path / "good.md"
    good.write_text(f"{results_table.BEGIN}\nold\n{results_table.END}\n")
    bad = document(tmp_path, middle)
    before = bad.read_text()
    status = results_table.main([str(VALUES), str(good), str(bad), "--config", CONFIG,
                                 "--commit", "394d458", "--command", "signoff run x.toml"])
    assert status == 1
    assert bad.read_text() == before
    assert "old" in good.read_text()


def test_commit_must_be_a_hash(tmp_path):
    status = results_table.main([str(VALUES), "--config", CONFIG, "--commit", "HEAD", "--command", "x"])
    assert status == 1


def test_project_config_reads():
    corners, rows = results_table.read_config(results_table.ROOT / "signoff" / "dervish.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    names = [row["name"] for row in rows]
    assert "threshold_error" in names and "pedestal" in names
    mismatch = next(row for row in rows if row["name"] == "threshold_error_mismatch")
    assert results_table.expected_places(mismatch, corners) == [f"tt sample {n}" for n in range(1, 6)]
    trim = next(row for row in rows if row["name"] == "trim_reach")
    assert results_table.expected_places(trim, corners) == ["tt", "ss_hot", "ff_cold"]
