import re
from pathlib import Path
from string import Template

import pytest

from vela import cli
from vela.checks import rebuilt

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
    start = text.index('    cell ("sky130_fd_sc_hd__dfrtp_4")')
    end = text.index('    cell ("sky130_fd_sc_hd__dfxtp_1")')
    built = tmp_path / LIBRARY.name
    built.write_text(text[:start] + text[end:])
    assert any("missing from the built library" in line for line in rebuilt.differences(LIBRARY, built))
    outcome = rebuilt.compare_files(LIBRARY, built, sample=True)
    assert outcome.differences == [] and outcome.outside == ["cell sky130_fd_sc_hd__dfrtp_4"]
    assert outcome.figures > 0

    # a built library without a cell compares nothing
    empty = tmp_path / "empty.lib"
    start = text.index('    cell (')
    empty.write_text(text[:start] + "}\n")
    assert rebuilt.compare_files(LIBRARY, empty, sample=True).differences
