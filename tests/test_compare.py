import json
from pathlib import Path

import numpy as np
import pytest

from vela import cli
from vela.checks import compare
from vela.checks.compare import CompareError
from vela.kit import Kit

CORNER = "tt_025C_1v80"


def row(sensitivity, reference, result="pass", reason=""):
    return {"table": "ocv_sigma_cell_rise", "sigma_type": "early", "index_1": "0.005",
            "index_2": "0.0005", "sensitivity": sensitivity, "reference": reference,
            "reference_error": 0.1e-12, "bound": max(0.2 * reference, 1e-12), "result": result,
            "reason": reason}


def write_outcome(folder, rows, cell="sky130_fd_sc_hd__dfxtp_1", **extra):
    target = folder / CORNER
    target.mkdir(parents=True, exist_ok=True)
    outcome = {"cell": cell, "corner": CORNER, "rows": rows, **extra}
    (target / f"{cell}.validation.json").write_text(json.dumps(outcome))


def arguments(folder, png):
    return type("Arguments", (), {"input": str(folder), "against": ["mc"], "corner": [CORNER],
                                  "png": str(png)})


def test_histogram_edges():
    counts = compare.histogram(np.array([-50.0, -49.99, -50.01, 19.99, 20.0, 50.0, 60.0]))
    labels = compare.bin_labels()
    assert len(counts) == len(labels) == len(compare.EDGES) + 1
    assert counts[0] == 1 and counts[1] == 2
    assert counts[labels.index("+15 to +20%")] == 1 and counts[labels.index("+20 to +25%")] == 1
    assert counts[-1] == 2 and counts.sum() == 7


@pytest.mark.parametrize("order", [1, -1])
def test_compare_prints_histogram_misses_and_writes_png(tmp_path, capsys, order):
    rows = [row(10e-12, 10e-12), row(11e-12, 10e-12), row(13e-12, 10e-12, "miss", "bound"),
            row(6.5e-12, 10e-12, "miss", "bound")][::order]
    write_outcome(tmp_path / "out", rows)
    cli.command_compare(arguments(tmp_path / "out", tmp_path / "png"))
    printed = capsys.readouterr().out
    assert "4 rows from 1 cells" in printed and "largest -35.0%" in printed
    assert "2 misses:" in printed
    assert "sensitivity 13.000 ps, Monte Carlo 10.000 +- 0.100 ps, bound 2.000 ps (bound)" in printed
    assert "sensitivity 6.500 ps" in printed
    assert "   +10 to +15%     1" in printed
    png = tmp_path / "png" / f"mc_{CORNER}.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_compare_without_results_fails(tmp_path):
    with pytest.raises(CompareError, match="run vela validate"):
        cli.command_compare(arguments(tmp_path / "out", tmp_path / "png"))


@pytest.mark.parametrize("content, message", [
    ("{", "not JSON"),
    (json.dumps({"cell": "x", "failed": "shift check", "rows": []}), "shift check failed"),
    (json.dumps({"cell": "x", "rows": []}), "no rows"),
    (json.dumps({"cell": "x", "rows": [{"table": "t"}]}), "a row without"),
    (json.dumps({"cell": "x", "rows": [dict(row(1e-12, 0.0))]}), "not positive"),
])
def test_compare_refuses_garbled_results(tmp_path, content, message):
    target = tmp_path / "out" / CORNER
    target.mkdir(parents=True)
    (target / "x.validation.json").write_text(content)
    with pytest.raises(CompareError, match=message):
        cli.command_compare(arguments(tmp_path / "out", tmp_path / "png"))


# against the kit's tables


HEADER = ",".join(compare.REFERENCE_COLUMNS)


def reference_rows(*rows):
    return "\n".join([HEADER] + [",".join(str(field) for field in fields) for fields in rows]) + "\n"


def signed_folder(tmp_path, library_text, rows_text):
    """A library and a signoff folder whose report lists it and whose reference file holds rows_text."""
    library = tmp_path / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
    library.write_text(library_text)
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    digest = __import__("hashlib").sha256(library_text.encode()).hexdigest()
    (folder / "report.json").write_text(json.dumps({"inputs": {f"lib/{library.name}": digest}}))
    (folder / "models" / f"reference.{CORNER}.csv").write_text(rows_text)
    return library, folder


GOOD = reference_rows(("sky130_fd_sc_hd__dfxtp_1", "CLK-Q", "rising_edge", "cell_rise", "1 0", 110.0, 100.0),
                      ("sky130_fd_sc_hd__dfxtp_1", "CLK-D", "setup_rising", "rise_constraint", "1 1", 9.0, 4.0))


def shipped(library, folder, tmp_path):
    return cli.main(["compare", str(library), "--against", "shipped", "--corner", CORNER,
                     "--reference", str(folder), "--png", str(tmp_path / "png")])


def test_reference_of_the_library_compared_is_read(tmp_path, capsys):
    library, folder = signed_folder(tmp_path, "library A\n", GOOD)
    assert shipped(library, folder, tmp_path) == 0
    out = capsys.readouterr().out
    assert "cell_rise and cell_fall, 1 entries in %, median +10.0%" in out
    assert "setup and recovery, 1 entries in ps, median +5.0 ps" in out
    assert (tmp_path / "png" / f"shipped_{CORNER}.png").is_file()


def test_reference_from_another_library_is_refused(tmp_path, capsys):
    library, folder = signed_folder(tmp_path, "library A\n", GOOD)
    library.write_text("library B\n")
    assert shipped(library, folder, tmp_path) == 2
    assert "made from another library" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (GOOD.replace("own_ps", "own"), "the header is not"),
    (GOOD.replace(",110.0,", ",fast,"), "garbled row"),
    (GOOD.replace("1 0", "one"), "garbled row"),
    (GOOD + "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,1 0,110.0\n", "garbled row"),
    (GOOD.replace("cell_rise", "cell_sideways"), "garbled row"),
    (HEADER + "\n", "no rows"),
])
def test_missing_or_garbled_reference_fails(tmp_path, capsys, text, message):
    library, folder = signed_folder(tmp_path, "library A\n", GOOD)
    path = folder / "models" / f"reference.{CORNER}.csv"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert shipped(library, folder, tmp_path) == 2
    assert message in capsys.readouterr().err


def test_missing_signoff_report_fails(tmp_path, capsys):
    library, folder = signed_folder(tmp_path, "library A\n", GOOD)
    (folder / "report.json").unlink()
    assert shipped(library, folder, tmp_path) == 2
    assert "report.json missing" in capsys.readouterr().err


def kit_row(kind_table, own, kit, timing_type="rising_edge"):
    return dict(cell="c", arc="A-B", timing_type=timing_type, table=kind_table, index=(1, 1), own_ps=own,
                kit_ps=kit, kind=compare.table_class(timing_type, kind_table))


@pytest.mark.parametrize("order", [1, -1])
def test_histogram_of_known_errors(order):
    # one just past each edge of -10, -5, 0, +5 and +50%, in both orders
    errors = [-10.01, -9.99, -5.01, -4.99, -0.01, 0.01, 4.99, 5.01, 49.99, 50.01][::order]
    rows = [kit_row("cell_rise", 100 + error, 100.0) for error in errors]
    percent, picoseconds = compare.class_errors(rows, compare.CLASSES[0])
    counts = compare.histogram(percent, compare.PERCENT_EDGES)
    labels = compare.bin_labels(compare.PERCENT_EDGES, "%")
    expected = {"-15 to -10%": 1, "-10 to -5%": 2, "-5 to +0%": 2, "+0 to +5%": 2, "+5 to +10%": 1,
                "+45 to +50%": 1, "+50% and above": 1}
    assert {label: int(count) for label, count in zip(labels, counts) if count} == expected
    assert len(picoseconds) == 0


def test_constraint_errors_in_picoseconds_up_to_ten_and_percent_above():
    setup = [kit_row("rise_constraint", 13.0, 10.0, "setup_rising"),
             kit_row("rise_constraint", 13.0, 10.01, "setup_rising")]
    percent, picoseconds = compare.class_errors(setup, compare.CLASSES[2])
    assert picoseconds.tolist() == [3.0] and percent.tolist() == [pytest.approx(100 * (13.0 / 10.01 - 1))]
    assert compare.kit_error(kit_row("rise_constraint", -2.0, -50.0, "hold_rising")) == (48.0, "ps")


@pytest.mark.parametrize("own, kit, missed", [
    (109.98, 100.0, False), (110.02, 100.0, True), (90.02, 100.0, False), (89.98, 100.0, True),
])
def test_delay_miss_just_past_ten_percent(own, kit, missed):
    assert compare.kit_miss(kit_row("cell_fall", own, kit)) == missed


@pytest.mark.parametrize("own, kit, missed", [
    (10.0, 0.0, False), (10.01, 0.0, True), (-10.01, 0.0, True),
    (125.0, 100.0, False), (125.01, 100.0, True), (74.99, 100.0, True),
])
def test_constraint_miss_past_twenty_five_percent_or_ten_ps(own, kit, missed):
    assert compare.kit_miss(kit_row("fall_constraint", own, kit, "hold_rising")) == missed


def test_kit_pulse_floor_counts_tables_at_the_full_ramp(tmp_path):
    def pulse(values):
        return ('timing () {\n related_pin : "CLK";\n timing_type : "min_pulse_width";\n'
                f' rise_constraint ("constraint_3_0_1") {{\n  index_1("0.01, 0.5, 1.5");\n  values("{values}");\n }}\n}}\n')
    path = tmp_path / "kit.lib"
    path.write_text(pulse("0.177, 0.8333333, 2.5") + pulse("0.2, 0.9, 2.5")
                    + 'timing () {\n timing_type : "setup_rising";\n rise_constraint ("c") {\n'
                      '  index_1("0.01, 0.5, 1.5");\n  values("0.1, 0.8333333, 2.5");\n }\n}\n')
    assert compare.kit_pulse_floor(path, lambda slew: slew / 0.6) == (2, 1)
    path.write_text('timing () {\n timing_type : "setup_rising";\n}\n')
    with pytest.raises(CompareError, match="no min_pulse_width table"):
        compare.kit_pulse_floor(path, lambda slew: slew / 0.6)


def test_folder_is_compared_as_merged_by_vela_lib(tmp_path, capsys):
    out = tmp_path / "out"
    (out / CORNER).mkdir(parents=True)
    cell = (Path(__file__).parent / "cases" / "update" / "dfxtp_1.group").read_text()
    (out / CORNER / "sky130_fd_sc_hd__dfxtp_1.lib").write_text(cell)
    _, text, _, _, _ = cli.merged_library(Kit(), out, CORNER, out / "validation")
    _, folder = signed_folder(tmp_path, text, GOOD)
    assert shipped(out, folder, tmp_path) == 0
    assert "against the kit's tables" in capsys.readouterr().out

    # one changed character in a cell of the folder makes another library
    (out / CORNER / "sky130_fd_sc_hd__dfxtp_1.lib").write_text(cell.replace("cell_rise", "cell_rise ", 1))
    assert shipped(out, folder, tmp_path) == 2
    assert "made from another library" in capsys.readouterr().err
