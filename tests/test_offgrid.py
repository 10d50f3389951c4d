import numpy as np
import pytest

from vela.checks import offgrid

def test_bound_relative_and_absolute():
    # 5% of 100 ps is 5 ps
    assert offgrid.within(104.9e-12, 100e-12)
    assert not offgrid.within(105.1e-12, 100e-12)
    assert not offgrid.within(94.9e-12, 100e-12)
    # below 40 ps the 2 ps floor applies
    assert offgrid.within(11.9e-12, 10e-12)
    assert not offgrid.within(12.1e-12, 10e-12)
    assert not offgrid.within(-7.9e-12, -10e-12 - 0.2e-12)
    assert offgrid.bound(-100e-12) == pytest.approx(5e-12)


def test_points_off_grid_in_both_axes_one_in_last_interval():
    slews = [5e-12, 50e-12, 300e-12, 1500e-12]
    chosen = offgrid.points(slews)
    for related, constrained in chosen:
        assert related not in slews and constrained not in slews
    assert any(slews[-2] < related < slews[-1] for related, _ in chosen)
    assert any(slews[-2] < constrained < slews[-1] for _, constrained in chosen)


def test_report_marks_misses():
    rows = [dict(cell="c", table_name="setup_rise", related=1e-11, constrained=2e-11,
                 table=1.1e-10, direct=1e-10, bound=5e-12, passed=False)]
    assert "MISS" in offgrid.report(rows)


def test_tables_of_every_constraint_and_pulse_arc():
    from vela.cells import describe
    assert offgrid.tables(describe("sky130_fd_sc_hd__dfxtp_1")) == (
        ["setup_rise", "setup_fall", "hold_rise", "hold_fall"], ["pulse_high", "pulse_low"])
    constraints, pulses = offgrid.tables(describe("sky130_fd_sc_hd__dfrtp_4"))
    assert constraints[:4] == ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
    assert len(constraints) == 6 and any("recovery" in name for name in constraints)
    assert any("removal" in name for name in constraints)
    assert len(pulses) == 3 and pulses[:2] == ["pulse_high", "pulse_low"]


def test_prefixed_pulse_table_goes_to_the_pulse_search(monkeypatch):
    called = []
    monkeypatch.setattr(offgrid.pulse, "pulse_point", lambda context, name, slew: called.append(("pulse", name)) or 1e-10)
    monkeypatch.setattr(offgrid.constraint, "constraint_point",
                        lambda context, name, related, constrained: called.append(("constraint", name)) or 2e-10)
    assert offgrid.direct_value(None, "RESET_B_RESET_B_pulse_low", 1e-10, None) == 1e-10
    assert offgrid.direct_value(None, "RESET_B_CLK_removal_rise", 1e-10, 2e-10) == 2e-10
    assert called == [("pulse", "RESET_B_RESET_B_pulse_low"), ("constraint", "RESET_B_CLK_removal_rise")]
