import json

import numpy as np
import pytest

from vela import cli
from vela.checks import compare
from vela.checks.compare import CompareError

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
    return type("Arguments", (), {"input": str(folder), "against": "mc", "corner": [CORNER],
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
