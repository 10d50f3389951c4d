import json
import re
from pathlib import Path
from string import Template

import pytest

from vela import cli
from vela.checks import rebuilt, validation
from vela.liberty import update, writer

LIBRARY = Path(__file__).parent.parent / "lib" / "vela_sky130_fd_sc_hd__tt_025C_1v80.lib"
ABSENT = ("ocv_sigma_rise_constraint",)

TEXT = Template("""library ("vela_test") {
    /* one setup arc */
    time_unit : $time_unit;
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        pin ("D") {
            direction : "input";
            capacitance : $capacitance;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vela_constraint") {
                    index_1 ("0.005, 1.5");
                    index_2 ("0.005, 1.5");
                    values ("$small, 0.1", \\
                "0.2, $large");
                }
$sigma
            }
        }
    }
}
""")

SIGMA = Template("""                ocv_sigma_rise_constraint ("vela_constraint") {
                    sigma_type : "$sigma_type";
                    index_1 ("0.005, 1.5");
                    index_2 ("0.005, 1.5");
                    values ("0.004, 0.005", "0.006, $value");
                }
""")

EARLY_LATE = SIGMA.substitute(sigma_type="early", value="0.007") + SIGMA.substitute(sigma_type="late",
                                                                                    value="0.008")


def write(folder, name, **fields):
    values = dict(time_unit='"1ns"', capacitance="0.002", small="0.01", large="1.0", sigma="")
    values.update(fields)
    path = folder / name
    path.write_text(TEXT.substitute(values))
    return path


def compare(tmp_path, committed=None, built=None, absent=()):
    return rebuilt.differences(write(tmp_path, "committed.lib", **(committed or {})),
                               write(tmp_path, "built.lib", **(built or {})), absent)


def test_equal_libraries_pass(tmp_path):
    outcome = rebuilt.compare_files(write(tmp_path, "a.lib", sigma=EARLY_LATE),
                                    write(tmp_path, "b.lib", sigma=EARLY_LATE))
    assert outcome.differences == []
    assert outcome.figures == 27 and outcome.table_figures == 24


# 0.5 ps governs below 50 ps, 1% above
@pytest.mark.parametrize("field, committed, built, passes", [
    ("small", "0.01", "0.01049", True),
    ("small", "0.01", "0.01051", False),
    ("small", "0.01051", "0.01", False),
    ("small", "0.01", "0.00951", True),
    ("large", "1.0", "1.0099", True),
    ("large", "1.0", "1.0101", False),
    ("large", "1.0", "0.9899", False),
    ("large", "1.0101", "1.0", True),
])
def test_time_tolerance(tmp_path, field, committed, built, passes):
    found = compare(tmp_path, {field: committed}, {field: built})
    if passes:
        assert found == []
    else:
        assert len(found) == 1
        assert "timing (related_pin CLK, timing_type setup_rising) / rise_constraint vela_constraint: " \
               "values" in found[0]


@pytest.mark.parametrize("built, passes", [("0.002019", True), ("0.002021", False), ("0.001979", False)])
def test_capacitance_gets_one_percent_only(tmp_path, built, passes):
    found = compare(tmp_path, {"capacitance": "0.002"}, {"capacitance": built})
    assert (found == []) == passes
    if not passes:
        assert "pin D: capacitance: committed 0.002" in found[0] and "beyond 1%" in found[0]


def test_absent_constraint_sigma_passes_only_when_named(tmp_path):
    committed = write(tmp_path, "committed.lib", sigma=EARLY_LATE)
    built = write(tmp_path, "built.lib")
    outcome = rebuilt.compare_files(committed, built, ABSENT)
    assert outcome.differences == [] and outcome.absent == {"ocv_sigma_rise_constraint": 2}

    found = rebuilt.differences(committed, built, ("ocv_sigma_fall_constraint",))
    assert len(found) == 2
    assert "timing (related_pin CLK, timing_type setup_rising): group ocv_sigma_rise_constraint " \
           "vela_constraint (sigma_type early)" in found[0] and "missing from the built" in found[0]


def test_constraint_sigma_in_both_is_compared(tmp_path):
    late = SIGMA.substitute(sigma_type="early", value="0.007") + SIGMA.substitute(sigma_type="late",
                                                                                 value="0.0087")
    found = compare(tmp_path, {"sigma": EARLY_LATE}, {"sigma": late}, ABSENT)
    assert len(found) == 1
    assert "ocv_sigma_rise_constraint vela_constraint (sigma_type late): values (1, 1)" in found[0]


def test_group_missing_from_built_fails(tmp_path):
    committed = write(tmp_path, "committed.lib", sigma=EARLY_LATE)
    built = write(tmp_path, "built.lib", sigma=SIGMA.substitute(sigma_type="early", value="0.007"))
    found = rebuilt.differences(committed, built, ABSENT)
    assert len(found) == 1 and "(sigma_type late) (committed line" in found[0]


def test_extra_group_in_built_fails(tmp_path):
    found = compare(tmp_path, {}, {"sigma": EARLY_LATE}, ABSENT)
    assert len(found) == 2 and all("is not in the committed library" in line for line in found)


def test_missing_file_fails(tmp_path):
    found = rebuilt.differences(tmp_path / "nothing.lib", write(tmp_path, "built.lib"))
    assert found == [f"committed library missing: {tmp_path / 'nothing.lib'}"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.rstrip().removesuffix("}"), "line 1: library is never closed"),
    (lambda text: text + "}\n", "line 24: a closing brace with no group open"),
    (lambda text: text.replace("area : 20.0192;", "area = 20.0192;"), "line 6: cannot parse '= 20.0192;'"),
    (lambda text: text.replace('"1ns"', '"1 parsec"'), "time_unit: cannot read unit '1 parsec'"),
    (lambda text: text.replace('"1ns"', '"0ns"'), "time_unit \"0ns\" is not a positive time"),
    (lambda text: text.replace('time_unit : "1ns";', ""), "0 time_unit attributes"),
])
def test_garbled_built_library_fails(tmp_path, change, message):
    committed = write(tmp_path, "committed.lib")
    built = tmp_path / "built.lib"
    built.write_text(change(committed.read_text()))
    found = rebuilt.differences(committed, built)
    assert len(found) == 1 and found[0].startswith(f"built library {built}") and message in found[0]


def test_command_prints_counts_and_exits_with_differences(tmp_path, capsys):
    committed = write(tmp_path, "committed.lib", sigma=EARLY_LATE)
    built = write(tmp_path, "built.lib")
    assert cli.main(["rebuilt", str(committed), str(built), "--absent-in-built",
                     "ocv_sigma_rise_constraint"]) == 0
    printed = capsys.readouterr().out
    assert "11 figures in 5 groups" in printed and "2 committed groups left absent" in printed
    with pytest.raises(SystemExit, match="2 differences"):
        cli.main(["rebuilt", str(committed), str(built)])


def test_committed_library(tmp_path):
    assert rebuilt.differences(LIBRARY, LIBRARY) == []

    # the first cell_rise figure of Q moved by 2%
    text = LIBRARY.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__dfxtp_1")')
    found = re.compile(r'cell_rise \("vela_delay"\) \{.*?values \("([0-9.e+-]+),', re.DOTALL).search(text, start)
    figure = float(found.group(1))
    moved = tmp_path / LIBRARY.name
    moved.write_text(text[:found.start(1)] + f"{figure * 1.02:.7g}" + text[found.end(1):])
    differences = rebuilt.differences(LIBRARY, moved)
    assert len(differences) == 1
    assert differences[0].startswith("cell sky130_fd_sc_hd__dfxtp_1 / pin Q / timing (related_pin CLK, "
                                     "timing_type rising_edge) / cell_rise vela_delay: values (0, 0): ")
    assert "off by 2.00%" in differences[0]


def test_sample_leaves_out_the_cells_the_build_lacks(tmp_path):
    text = LIBRARY.read_text()
    assert 'cell ("sky130_fd_sc_hd__dfrtp_4")' in text and 'cell ("sky130_fd_sc_hd__dfxtp_1")' in text
    head, groups, tail = update.split_library(text)
    built = tmp_path / LIBRARY.name
    built.write_text(head + "".join(group for cell, group in groups if cell != "sky130_fd_sc_hd__dfrtp_4") + tail)
    assert any("missing from the built library" in line for line in rebuilt.differences(LIBRARY, built))
    outcome = rebuilt.compare_files(LIBRARY, built, sample=True)
    assert outcome.differences == [] and outcome.outside == ["cell sky130_fd_sc_hd__dfrtp_4"]
    assert outcome.figures > 0

    # a built library without a cell compares nothing
    empty = tmp_path / "empty.lib"
    start = text.index('    cell (')
    empty.write_text(text[:start] + "}\n")
    assert rebuilt.compare_files(LIBRARY, empty, sample=True).differences


# sigma tables of a sensitivity run at some points alone

DELAY = Template("""library ("vela_test") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("vela_delay") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1, 0.2");
                    values ("0.3, 0.31, 0.32, 0.33", \\
                "0.4, 0.41, 0.42, 0.43", \\
                "0.5, 0.51, 0.52, 0.53");
                }
$sigma
            }
        }
    }
}
""")

DELAY_SIGMA = Template("""                ocv_sigma_cell_rise ("vela_delay") {
                    sigma_type : "$sigma_type";
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1, 0.2");
                    values ($values);
                }
""")

RUN = [(0, 0), (0, 3), (2, 0), (2, 3), (1, 1), (1, 2)]
SKIPPED = [(0, 1), (0, 2), (1, 0), (1, 3), (2, 1), (2, 2)]


def sigma_values(sigma_type):
    """Values in ns whose every point differs; late (2, 3) is large enough that 1% governs."""
    values = [[0.004 + 0.001 * row + 0.0001 * column for column in range(4)] for row in range(3)]
    if sigma_type == "late":
        values = [[value * 1.2 for value in row] for row in values]
        values[2][3] = 0.1
    return values


def delay_library(folder, name, values=None):
    tables = ""
    if values is not None:
        for sigma_type in ("early", "late"):
            text = ", \\\n                ".join('"' + ", ".join(f"{value:.7g}" for value in row) + '"'
                                                for row in values[sigma_type])
            tables += DELAY_SIGMA.substitute(sigma_type=sigma_type, values=text)
    path = folder / name
    path.write_text(DELAY.substitute(sigma=tables))
    return path


def points_file(folder, values, changes=(), **fields):
    record = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80", "time_unit": "1ns",
              "capacitive_load_unit": [1.0, "pf"], "index_1": [0.01, 0.1, 1.0],
              "index_2": [0.001, 0.01, 0.1, 0.2], "points": [list(point) for point in RUN],
              "tables": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                          "group": "ocv_sigma_cell_rise", "sigma_type": sigma_type,
                          "values": [values[sigma_type][row][column] for row, column in RUN]}
                         for sigma_type in ("early", "late")]}
    for sigma_type, point, value in changes:
        table = next(table for table in record["tables"] if table["sigma_type"] == sigma_type)
        table["values"][RUN.index(point)] = value
    record.update(fields)
    path = folder / "sky130_fd_sc_hd__dfxtp_1.sigma_points.json"
    path.write_text(json.dumps(record))
    return path


@pytest.fixture()
def partial(tmp_path):
    values = {sigma_type: sigma_values(sigma_type) for sigma_type in ("early", "late")}
    return (delay_library(tmp_path, "committed.lib", values), delay_library(tmp_path, "built.lib"), values)


def test_points_compared_and_the_others_named(tmp_path, partial, capsys):
    committed, built, values = partial
    path = points_file(tmp_path, values)
    outcome = rebuilt.compare_files(committed, built, points=[path])
    assert outcome.differences == []
    assert outcome.partial[0]["points"] == RUN and outcome.partial[0]["skipped"] == SKIPPED
    assert cli.main(["rebuilt", str(committed), str(built), "--points-of", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "2 sigma tables of sky130_fd_sc_hd__dfxtp_1 compared with" in printed
    assert "skipped at the 6 points not run, (0, 1), (0, 2), (1, 0), (1, 3), (2, 1), (2, 2)" in printed

    # without the points the missing tables fail
    assert len(rebuilt.differences(committed, built)) == 2


# 0.5 ps governs below 50 ps, 1% above
@pytest.mark.parametrize("sigma_type, point, change, passes", [
    ("early", (0, 3), 0.000499, True),
    ("early", (0, 3), 0.000501, False),
    ("early", (0, 3), -0.000501, False),
    ("early", (2, 0), -0.000499, True),
    ("late", (2, 3), 0.00099, True),
    ("late", (2, 3), 0.00101, False),
    ("late", (2, 3), -0.00101, False),
])
def test_point_tolerance(tmp_path, partial, sigma_type, point, change, passes):
    committed, built, values = partial
    fresh = values[sigma_type][point[0]][point[1]] + change
    path = points_file(tmp_path, values, [(sigma_type, point, fresh)])
    found = rebuilt.compare_files(committed, built, points=[path]).differences
    if passes:
        assert found == []
        return
    assert len(found) == 1
    assert (f"ocv_sigma_cell_rise vela_delay (sigma_type {sigma_type}): values ({point[0]}, {point[1]}): "
            f"committed {values[sigma_type][point[0]][point[1]]:g}, fresh {fresh:g}") in found[0]
    with pytest.raises(SystemExit, match="1 differences"):
        cli.main(["rebuilt", str(committed), str(built), "--points-of", str(path)])


def test_a_committed_point_not_run_is_not_compared(tmp_path, partial):
    committed, built, values = partial
    path = points_file(tmp_path, values)
    edited = {sigma_type: [list(row) for row in table] for sigma_type, table in values.items()}
    edited["early"][0][1] *= 2
    changed = delay_library(tmp_path, "edited.lib", edited)
    assert rebuilt.compare_files(changed, built, points=[path]).differences == []


def test_a_point_run_without_a_figure_fails(tmp_path, partial):
    committed, built, values = partial
    path = points_file(tmp_path, values, [("early", (1, 2), None)])
    found = rebuilt.compare_files(committed, built, points=[path]).differences
    assert len(found) == 1 and "values (1, 2)" in found[0] and "holds no figure there" in found[0]


def test_points_in_another_time_unit(tmp_path, partial):
    committed, built, values = partial
    scaled = {sigma_type: [[value * 1000 for value in row] for row in table]
              for sigma_type, table in values.items()}
    path = points_file(tmp_path, scaled, index_1=[10.0, 100.0, 1000.0], time_unit="1ps")
    assert rebuilt.compare_files(committed, built, points=[path]).differences == []
    path = points_file(tmp_path, values, capacitive_load_unit=[1.0, "ff"])
    found = rebuilt.compare_files(committed, built, points=[path]).differences
    assert "capacitive_load_unit 1 ff" in found[0] and len(found) == 3


def test_a_table_in_the_built_library_or_missing_from_the_committed_fails(tmp_path, partial):
    committed, built, values = partial
    path = points_file(tmp_path, values)
    found = rebuilt.compare_files(committed, committed, points=[path]).differences
    assert len(found) == 4
    assert sum("in the built library, while" in line for line in found) == 2
    found = rebuilt.compare_files(built, built, points=[path]).differences
    assert len(found) == 2 and all("0 committed tables" in line for line in found)


def test_missing_or_garbled_points_fail(tmp_path, partial):
    committed, built, values = partial
    arguments = ["rebuilt", str(committed), str(built), "--points-of"]
    assert cli.main(arguments + [str(tmp_path / "none.json")]) == 2
    path = points_file(tmp_path, values)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(SystemExit, match="not JSON"):
        cli.main(arguments + [str(path)])
    path = points_file(tmp_path, values, points=[])
    with pytest.raises(SystemExit, match="garbled points"):
        cli.main(arguments + [str(path)])


def of_dfxtp_1(line):
    """A difference outside the other cells, whose delay sigma the points file does not hold."""
    return not line.startswith("cell ") or line.startswith("cell sky130_fd_sc_hd__dfxtp_1 ")


def test_committed_library_at_the_screening_points(tmp_path):
    """The committed dfxtp_1 tables against figures taken from them at the six points."""
    six = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (2, 4)]
    library = validation.read_library(LIBRARY)
    records = [record for record in validation.sigma_groups(library)
               if record["cell"] == "sky130_fd_sc_hd__dfxtp_1" and "constraint" not in record["table"]]
    assert len(records) == 8
    record = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80", "time_unit": "1ns",
              "capacitive_load_unit": [1.0, "pf"], "index_1": records[0]["index_1"].tolist(),
              "index_2": records[0]["index_2"].tolist(), "points": [list(point) for point in six],
              "tables": [{"pin": item["pin"], "related_pin": item["related_pin"],
                          "timing_type": item["timing_type"], "group": item["table"],
                          "sigma_type": item["sigma_type"],
                          "values": [float(item["values"][point]) for point in six]} for item in records]}
    path = tmp_path / "points.json"
    path.write_text(json.dumps(record))
    text = LIBRARY.read_text()
    built = tmp_path / LIBRARY.name
    built.write_text(writer.without_sigma(text))
    absent = ("ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint")
    outcome = rebuilt.compare_files(LIBRARY, built, absent, points=[path])
    assert [line for line in outcome.differences if of_dfxtp_1(line)] == []
    assert len(outcome.partial[0]["skipped"]) == 43

    # one figure just past 0.5 ps at the check point
    item = record["tables"][3]
    item["values"][5] += 0.000501
    path.write_text(json.dumps(record))
    found = [line for line in rebuilt.compare_files(LIBRARY, built, absent, points=[path]).differences
             if of_dfxtp_1(line)]
    assert len(found) == 1 and "values (2, 4)" in found[0] and f"sigma_type {item['sigma_type']}" in found[0]
