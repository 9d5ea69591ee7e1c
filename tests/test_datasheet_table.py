import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CONFIG = CASES / "datasheet.toml"
VALUES = CASES / "datasheet_values.csv"
SCRIPT = ROOT / "scripts/datasheet_table.py"

spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def lines_by_place(config=CONFIG, values=VALUES):
    return {(line[0], line[1]): line[2:] for line in datasheet_table.table_lines(config, values)}


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_answer():
    found = lines_by_place()
    assert found[("offset_trimmed", "tt, input common mode 0.5 V, 3 mismatch samples")] == ["-1", "0", "1", "-2 to 2", "LSB", "extracted cells"]
    assert found[("offset_trimmed", "ss_hot, input common mode 0.5 V, 2 of 3 mismatch samples")][:3] == ["-1", "0.5", "2"]
    assert found[("powerdown_current", "ff, temp=85, no mismatch")] == ["", "0.7124", "", "at most 2", "uA",
                                                                        "extracted cells"]
    assert found[("trim_range_high", "tt, no mismatch")][:4] == ["", "60.71", "", "at least 50"]
    assert found[("trim_range_high", "ff, no mismatch")][1] == "50.77"
    assert found[("trim_step_mismatch", "tt, 3 mismatch samples")][:4] == ["1.883", "2.117", "3.148", "at most 2.4"]
    assert found[("ctrl_bench", "no process corner")][1:3] == ["0", ""]
    assert found[("sndr", "tt, no mismatch")][3] == "at least 58 (stretch)"
    assert found[("model_agreement", "tt, no mismatch")][-1] == "model against extracted cells"


def test_specification_rows_come_before_the_project_rows():
    names = [line[0] for line in datasheet_table.table_lines(CONFIG, VALUES)]
    assert names.index("model_agreement") < names.index("ctrl_bench")
    assert names.count("trim_range_high") == 3


def test_a_row_without_a_value_is_not_measured():
    found = lines_by_place()
    assert found[("trim_range_high", "ss_hot, no mismatch")][:3] == ["", "not measured", ""]
    assert found[("dnl_high", "ss_hot, 5 mismatch samples")][:3] == ["", "not measured", ""]
    assert found[("dnl_high", "ss_hot, 5 mismatch samples")][-1] == "model"
    assert found[("sndr", "tt, no mismatch")][1] == "not measured"


def test_worst_in_both_orders(tmp_path):
    header, *rows = VALUES.read_text().splitlines()
    reversed_path = write(tmp_path, "\n".join([header, *reversed(rows)]) + "\n")
    assert lines_by_place(values=reversed_path) == lines_by_place()

    swapped = VALUES.read_text().replace("tt sample 2,3.14844", "tt sample 2,1.88281", 1)
    swapped = swapped.replace("tt sample 1,1.88281", "tt sample 1,3.14844", 1)
    found = lines_by_place(values=write(tmp_path, swapped, "swapped.csv"))
    assert found[("trim_step_mismatch", "tt, 3 mismatch samples")][:3] == ["1.883", "2.117", "3.148"]

    lower = VALUES.read_text().replace("tt sample 3,2.11719", "tt sample 3,1.5", 1)
    found = lines_by_place(values=write(tmp_path, lower, "lower.csv"))
    assert found[("trim_step_mismatch", "tt, 3 mismatch samples")][:3] == ["1.5", "1.883", "3.148"]


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row;where;value;unit;netlist"),
    ("tt sample 2,1.0,LSB", "tt sample 2,one,LSB"),
    ("tt sample 2,1.0,LSB", "tt sample 2,nan,LSB"),
    ("0.7123656,uA", "0.7123656,mA"),
    ("trim_range_high,tt,", "trim_range_wide,tt,"),
    ("trim_range_high,ff,", "trim_range_high,xx,"),
    ("ff temp=85", "ff temp 85"),
    ("tt sample 3,-1.0", "tt sample 2,-1.0"),
    ("trim_range_high,ff,50.7734,mV", "trim_range_high,ff sample 1,50.7734,mV"),
    ("ctrl_bench,tt,0.0,checks,configured", "ctrl_bench,tt,0.0,checks"),
])
def test_garbled_values_fail(tmp_path, old, new):
    text = VALUES.read_text()
    assert old in text
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines(CONFIG, write(tmp_path, text.replace(old, new, 1)))


def test_missing_or_empty_inputs_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines(CONFIG, tmp_path / "values.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines(CONFIG, write(tmp_path, ""))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines(tmp_path / "wancal.toml", VALUES)
    broken = write(tmp_path, CONFIG.read_text().replace("[[spec]]", "[[spec]", 1), "broken.toml")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines(broken, VALUES)
    unknown = write(tmp_path, CONFIG.read_text().replace('"ctrl.failures"', '"lint.failures"'), "unknown.toml")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines(unknown, VALUES)


def test_command_line_names_the_run_and_fails_plainly(tmp_path):
    out = tmp_path / "table.rst"
    command = [sys.executable, str(SCRIPT), "--run", "CI run of commit 0000000", "--out", str(out),
               "--table", str(CONFIG), str(VALUES)]
    subprocess.run(command, check=True, cwd=ROOT)
    first = out.read_text().splitlines()[0]
    assert first.startswith(".. generated by scripts/datasheet_table.py")
    assert first.endswith("CI run of commit 0000000")
    assert "   * - offset_trimmed" in out.read_text()

    missing = tmp_path / "other.rst"
    command[command.index(str(out))] = str(missing)
    command[-1] = str(tmp_path / "absent.csv")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "absent.csv" in done.stderr
    assert not missing.exists()
