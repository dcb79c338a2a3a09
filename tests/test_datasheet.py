import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import os  # noqa: E402

from datasheet import DatasheetError, bench_times, main, read_values, times_table, worst  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"
VALUES = "output/chip/spec/values.csv"


RUNS = {"output/chip/spec/slow/tt": ("run.sp", "run.log", 600.0),
        "output/chip/spec/quick/tt/1": ("deck.sp", "command.log", 60.0)}


def stamp(project, start=1.0e9):
    """Run folders whose first and last files lie 10 and 1 minutes apart."""
    for folder, (first, last, seconds) in RUNS.items():
        os.utime(project / folder / first, (start, start))
        os.utime(project / folder / last, (start + seconds, start + seconds))


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES, tmp_path / "chip")
    stamp(tmp_path / "chip")
    return tmp_path / "chip"


def generate(project):
    main(["output", "--run", "test run", "--root", str(project)])


# known table
def test_readme_table_known_answer(project):
    generate(project)
    expected = (CASES / "expected.md").read_text()
    text = (project / "README.md").read_text()
    assert expected in text
    assert "| old |" not in text
    assert "Text after the table.\n" in text
    assert "| slow | 1 | 10.0 | 10.0 |\n| quick | 1 | 1.0 | 1.0 |\n" in text
    assert "| old times |" not in text
    assert text.endswith("Text after the times.\n")


# bench times
def test_bench_times_known_answer(project):
    times = bench_times([project / "output/chip/spec"])
    assert times["slow"] == [pytest.approx(10.0)]
    assert times["quick"] == [pytest.approx(1.0)]


@pytest.mark.parametrize("times", [{"a": [1.0, 7.5], "b": [3.0]}, {"b": [3.0], "a": [7.5, 1.0]}])
def test_times_table_longest_first(times):
    lines = times_table(times, "run")
    assert lines[-2:] == ["| a | 2 | 1.0 | 7.5 |", "| b | 1 | 3.0 | 3.0 |"]


def test_bench_times_missing_folder_fails(tmp_path):
    with pytest.raises(DatasheetError):
        bench_times([tmp_path / "none"])


def test_bench_times_without_logs_fails(tmp_path):
    (tmp_path / "spec/bench/tt").mkdir(parents=True)
    (tmp_path / "spec/bench/tt/run.sp").write_text("deck\n")
    with pytest.raises(DatasheetError):
        bench_times([tmp_path / "spec"])


def test_datasheet_table_known_answer(project):
    generate(project)
    text = (project / "doc/datasheet.rst").read_text()
    assert "old rows" not in text
    assert "   * - ``error`` threshold error after trim\n     - at most 4 mV\n     - 1.5 to 3.25 mV\n" \
           "     - 3.75 mV\n     - ss\\_cold sample 1\n" in text
    assert "   * - ``noise`` chain noise at \\|SIG\\|, an estimate\n" in text
    assert text.endswith("Text after the table.\n")


def test_rerun_keeps_one_table(project):
    generate(project)
    first = (project / "README.md").read_text()
    generate(project)
    assert (project / "README.md").read_text() == first


# worst of a row
@pytest.mark.parametrize("entries", [[("tt", 1.0), ("ss_cold", 3.0)], [("ss_cold", 3.0), ("tt", 1.0)]])
def test_worst_of_max_row_is_largest(entries):
    assert worst({"name": "error", "max": 4.0}, entries) == ("ss_cold", 3.0)


@pytest.mark.parametrize("entries", [[("tt", 188.0), ("ss_cold", 165.0)], [("ss_cold", 165.0), ("tt", 188.0)]])
def test_worst_of_min_row_is_smallest(entries):
    assert worst({"name": "reach", "min": 170.0}, entries) == ("ss_cold", 165.0)


@pytest.mark.parametrize("entries", [[("tt sample 1", 20.0), ("tt sample 2", -30.0)],
                                     [("tt sample 2", -30.0), ("tt sample 1", 20.0)]])
def test_worst_without_limit_is_largest_magnitude(entries):
    assert worst({"name": "offset"}, entries) == ("tt sample 2", -30.0)


@pytest.mark.parametrize("entries", [[("tt", 1.0), ("ff_hot", 9.5)], [("ff_hot", 9.5), ("tt", 1.0)]])
def test_worst_of_window_is_nearest_edge(entries):
    assert worst({"name": "window", "min": 0.0, "max": 10.0}, entries) == ("ff_hot", 9.5)


# damaged inputs
def test_garbled_value_fails(project):
    path = project / VALUES
    path.write_text(path.read_text().replace("2.47088", "2.47O88"))
    with pytest.raises(DatasheetError, match="not a number"):
        generate(project)


def test_short_line_fails(project):
    path = project / VALUES
    path.write_text(path.read_text() + "reach,tt,188.0\n")
    with pytest.raises(DatasheetError, match="fields"):
        read_values(path)


def test_wrong_header_fails(project):
    path = project / VALUES
    path.write_text(path.read_text().replace("row,where", "name,where"))
    with pytest.raises(DatasheetError, match="header"):
        generate(project)


def test_missing_values_fail(project):
    (project / VALUES).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        generate(project)


def test_unknown_row_fails(project):
    path = project / VALUES
    path.write_text(path.read_text() + "gain,tt,12.0,,schematic\n")
    with pytest.raises(DatasheetError, match="gain"):
        generate(project)


def test_unit_mismatch_fails(project):
    path = project / VALUES
    path.write_text(path.read_text().replace("current,tt,2.47088,uA", "current,tt,2470.88,nA"))
    with pytest.raises(DatasheetError, match="nA"):
        generate(project)


@pytest.mark.parametrize("name", ["README.md", "doc/datasheet.rst"])
def test_missing_marker_fails_and_writes_nothing(project, name):
    path = project / name
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "end of the table" not in line))
    before = {other: (project / other).read_text() for other in ("README.md", "doc/datasheet.rst")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet.py"), "output", "--run", "test run",
                           "--root", str(project)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "marker" in done.stderr
    assert {other: (project / other).read_text() for other in before} == before


def test_run_name_required(project):
    with pytest.raises(SystemExit):
        main(["output", "--root", str(project)])
