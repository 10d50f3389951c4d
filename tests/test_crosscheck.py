import copy
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vela import spice
from vela.cells import describe, when
from vela.checks import crosscheck
from vela.checks.crosscheck import CrosscheckError
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty.header import read_header
from vela.measure import capacitance as capacitance_measurement
from vela.measure import common
from vela.measure import leakage

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8
BOUNDS = (crosscheck.CAPACITANCE_BOUND, crosscheck.LEAKAGE_BOUND, crosscheck.ENERGY_BOUND)


@pytest.fixture(scope="module")
def original():
    return json.loads((CASES / "dfxtp_1_result.json").read_text())


@pytest.fixture
def result(original):
    """The stored result with equal rise and fall capacitance, as the fake sweeps give one value."""
    copied = copy.deepcopy(original)
    for pin in ("CLK", "D"):
        copied["capacitance"][f"{pin}_fall"] = copied["capacitance"][f"{pin}_rise"]
    return copied


# bound and comparison on hand-made numbers


@pytest.mark.parametrize("relative", BOUNDS)
@pytest.mark.parametrize("second", [2.0e-15, 6.0e-11, -3.0e-14])
def test_just_inside_passes_just_past_fails(relative, second):
    for sign in (1, -1):
        assert crosscheck.within(second + sign * 0.99 * relative * abs(second), second, relative)
        assert not crosscheck.within(second + sign * 1.01 * relative * abs(second), second, relative)


@pytest.mark.parametrize("relative", BOUNDS)
def test_factor_of_two_fails(relative):
    assert not crosscheck.within(2 * 4e-14, 4e-14, relative)
    assert not crosscheck.within(4e-14 / 2, 4e-14, relative)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "2e-15", True])
def test_garbled_value_raises(bad):
    with pytest.raises(CrosscheckError):
        crosscheck.within(bad, 2e-15, crosscheck.CAPACITANCE_BOUND)
    with pytest.raises(CrosscheckError):
        crosscheck.within(2e-15, bad, crosscheck.CAPACITANCE_BOUND)


def test_zero_second_value_raises():
    with pytest.raises(CrosscheckError):
        crosscheck.within(0.0, 0.0, crosscheck.ENERGY_BOUND)


def test_told_apart_in_both_orders():
    # 1% bounds of 100 and 102.1 add to 2.021
    assert crosscheck.told_apart(100.0, 102.1, 0.01)
    assert crosscheck.told_apart(102.1, 100.0, 0.01)
    assert not crosscheck.told_apart(100.0, 102.0, 0.01)
    assert not crosscheck.told_apart(102.0, 100.0, 0.01)


def test_alike_rows_named_both_ways():
    rows = [crosscheck.make_row("c", "leakage", name, "", value, value, 1e-3)
            for name, value in (("a", 60.0), ("b", 60.1), ("c", 64.0))]
    crosscheck.mark_alike(rows)
    assert rows[0]["alike"] == ["b"] and rows[1]["alike"] == ["a"] and rows[2]["alike"] == []


def test_energy_point_smallest_load_reaching_the_rise_energy():
    figures = dict(slews=np.array([1e-11, 1e-10, 1e-9]), loads=np.array([1e-15, 1e-14, 1e-13]),
                   output_energy={"rise": np.full((3, 3), 40e-15)})
    # 10 fF gives 32.4 fJ and 100 fF 324 fJ
    assert crosscheck.energy_point(figures, VDD) == (1, 2)
    figures["output_energy"]["rise"] = np.full((3, 3), 30e-15)
    assert crosscheck.energy_point(figures, VDD) == (1, 1)
    figures["output_energy"]["rise"] = np.full((3, 3), 1e-12)
    assert crosscheck.energy_point(figures, VDD) == (1, 2)


def test_report_marks_misses():
    rows = [crosscheck.make_row("c", "energy", "output rise", "p", 2e-14, 1e-14, 0.01),
            crosscheck.make_row("c", "energy", "output fall", "p", 1e-14, 1e-14, 0.01)]
    text = crosscheck.report(rows)
    assert text.startswith("| cell |")
    assert "| +100.000% | 1% | none | MISS |" in text
    assert "| +0.000% | 1% | none | pass |" in text


# reading the characterised result


def bare_context():
    return SimpleNamespace(cell=CELL, vdd=VDD, description=describe(CELL))


def test_stored_result_reads(result):
    figures = crosscheck.read_result(bare_context(), result)
    assert len(figures["leakage"]) == 8
    assert figures["output_energy"]["rise"].shape == (7, 7)


@pytest.mark.parametrize("garble", [
    lambda r: r["capacitance"].pop("D_fall"),
    lambda r: r.pop("output_energy"),
    lambda r: r["input_energy"].pop("CLK_rise"),
    lambda r: r["output_energy"]["fall"][3].__setitem__(4, math.nan),
    lambda r: r["output_energy"]["rise"].pop(),
    lambda r: r["input_energy"]["D_rise"].__setitem__(0, "4e-14"),
    lambda r: r["capacitance"].__setitem__("CLK_rise", None),
    lambda r: r["leakage"].pop(),
    lambda r: r["leakage"].append(dict(r["leakage"][0])),
    lambda r: r["leakage"][2].pop("power"),
    lambda r: r["leakage"][5].__setitem__("power", math.nan),
    lambda r: r["leakage"][1].__setitem__("when", "CLK&D"),
    lambda r: r.__setitem__("vdd", 1.6),
    lambda r: r.__setitem__("cell", "nokit__dfxtp_1"),
    lambda r: r["loads"].reverse(),
])
def test_garbled_result_raises(result, garble):
    garble(result)
    with pytest.raises(CrosscheckError):
        crosscheck.read_result(bare_context(), result)


# whole check on made-up measurements


@pytest.fixture(scope="module")
def kit_context():
    """A context on the kit's netlist; the decks are rendered but never run."""
    kit = Kit()
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=kit.cell_netlist,
                           models=Path("unused.spice"), header=read_header(kit.liberty(CORNER), [CELL]),
                           build=Path("unused"))


class Fake:
    """Measurements that reproduce the stored result's own figures."""

    def __init__(self, original):
        self.result = original
        self.slews = original["slews"]
        self.loads = original["loads"]
        self.row = len(self.slews) // 2
        self.garble = None

    def job(self, job):
        description = describe(CELL)
        output = description.outputs[0]
        values = {}
        if job.name.endswith("-hold"):
            for index, state in enumerate(description.leakage_states()):
                power = {item["when"]: item["power"] for item in self.result["leakage"]}[when(state)]
                for name in ("previous", "last"):
                    values[f"s{index}_{name}_supply"] = power * crosscheck.HOLD_WINDOW / VDD
                    values[f"s{index}_{name}_output"] = state[output] * VDD
        elif job.name.endswith("-output-energy"):
            load = float(re.search(r"^cload load 0 (\S+)", job.deck, re.MULTILINE).group(1))
            column = int(np.argmin(np.abs(np.array(self.loads) - load)))
            for edge in ("rise", "fall"):
                energy = self.result["output_energy"][edge][self.row][column]
                charge = load * VDD if edge == "rise" else -load * VDD
                share = charge * VDD if edge == "rise" else 0.0
                values[f"{edge}_{edge}_supply"] = (energy + share) / VDD
                values[f"{edge}_{edge}_load"] = charge
                values[f"{edge}_{edge}_initial"] = 0.0 if edge == "rise" else VDD
                values[f"{edge}_{edge}_output"] = VDD if edge == "rise" else 0.0
        elif job.name.endswith("-input-energy"):
            for pin in description.inputs:
                for edge in ("rise", "fall"):
                    energy = self.result["input_energy"][f"{pin}_{edge}"][self.row]
                    values[f"{pin.lower()}_{edge}_supply"] = energy / VDD
        else:
            pin = job.name.rsplit("-", 1)[1]
            for index in range(crosscheck.BIAS_POINTS):
                values[f"capacitance{index}"] = self.result["capacitance"][f"{pin}_rise"]
        for key in job.expect:
            values.setdefault(key, 0.0)
        if self.garble:
            self.garble(values)
        return values

    def run(self, context, jobs):
        return [self.job(job) for job in jobs]


@pytest.fixture
def fake(result, monkeypatch):
    made = Fake(copy.deepcopy(result))
    monkeypatch.setattr(crosscheck, "run", made.run)
    return made


def failed(rows):
    return sorted(row["figure"] for row in rows if not row["passed"])


def test_unchanged_result_passes(kit_context, fake, result):
    rows = crosscheck.check(kit_context, result)
    assert len(rows) == 4 + 8 + 2 + 4
    assert failed(rows) == []


@pytest.mark.parametrize("change, figure", [
    (lambda r: r["capacitance"].__setitem__("CLK_rise", 2 * r["capacitance"]["CLK_rise"]), "CLK rise"),
    (lambda r: r["capacitance"].__setitem__("D_fall", r["capacitance"]["D_fall"] / 2), "D fall"),
    (lambda r: r["leakage"][3].__setitem__("power", 2 * r["leakage"][3]["power"]), "CLK&!D&!Q"),
    (lambda r: r["input_energy"]["D_fall"].__setitem__(3, r["input_energy"]["D_fall"][3] / 2),
     "input D fall"),
])
def test_factor_of_two_on_each_figure_fails(kit_context, fake, result, change, figure):
    change(result)
    assert failed(crosscheck.check(kit_context, result)) == [figure]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_on_output_energy_fails(kit_context, fake, result, factor):
    for edge in ("rise", "fall"):
        changed = copy.deepcopy(result)
        changed["output_energy"][edge] = (np.array(changed["output_energy"][edge]) * factor).tolist()
        assert f"output {edge}" in failed(crosscheck.check(kit_context, changed))


@pytest.mark.parametrize("sign", [1, -1])
def test_missing_or_doubled_load_term_fails(kit_context, fake, result, sign):
    # the rise table without C Vdd^2 subtracted (sign 1) or with it subtracted twice
    loads = np.array(result["loads"])
    result["output_energy"]["rise"] = (np.array(result["output_energy"]["rise"])
                                       + sign * loads[None, :] * VDD ** 2).tolist()
    assert failed(crosscheck.check(kit_context, result)) == ["output rise"]


def test_swapped_output_edges_fail(kit_context, fake, result):
    energy = result["output_energy"]
    energy["rise"], energy["fall"] = energy["fall"], energy["rise"]
    assert failed(crosscheck.check(kit_context, result)) == ["output fall", "output rise"]


def test_swapped_input_edges_fail(kit_context, fake, result):
    energy = result["input_energy"]
    energy["CLK_rise"], energy["CLK_fall"] = energy["CLK_fall"], energy["CLK_rise"]
    assert failed(crosscheck.check(kit_context, result)) == ["input CLK fall", "input CLK rise"]


def test_swapped_pins_fail(kit_context, fake, result):
    capacitance = result["capacitance"]
    for edge in ("rise", "fall"):
        capacitance[f"CLK_{edge}"], capacitance[f"D_{edge}"] = (capacitance[f"D_{edge}"],
                                                                capacitance[f"CLK_{edge}"])
    assert failed(crosscheck.check(kit_context, result)) == ["CLK fall", "CLK rise", "D fall", "D rise"]


def swap_states(result, first, second):
    items = {item["when"]: item for item in result["leakage"]}
    items[first]["power"], items[second]["power"] = items[second]["power"], items[first]["power"]


def test_swapped_states_fail_where_told_apart(kit_context, fake, result):
    # 56.131 and 56.249 pW differ by 0.21%, more than the two 0.1% bounds
    swap_states(result, "CLK&!D&!Q", "!CLK&!D&Q")
    assert failed(crosscheck.check(kit_context, result)) == ["!CLK&!D&Q", "CLK&!D&!Q"]


def test_swapped_states_named_where_not_told_apart(kit_context, fake, result):
    # 0.025% apart: the swap passes and each row names the other
    items = {item["when"]: item for item in fake.result["leakage"]}
    items["!CLK&D&!Q"]["power"] = items["CLK&D&Q"]["power"] * 1.00025
    result["leakage"] = copy.deepcopy(fake.result["leakage"])
    swap_states(result, "CLK&D&Q", "!CLK&D&!Q")
    rows = {row["figure"]: row for row in crosscheck.check(kit_context, result)}
    assert rows["CLK&D&Q"]["passed"] and rows["!CLK&D&!Q"]["passed"]
    assert rows["CLK&D&Q"]["alike"] == ["!CLK&D&!Q"]


@pytest.mark.parametrize("garble, message", [
    (lambda values: values.pop("rise_rise_load", None), "missing"),
    (lambda values: values.pop("capacitance200", None), "missing"),
    (lambda values: values.update({"d_fall_supply": math.nan} if "d_fall_supply" in values else {}),
     "not a finite number"),
    (lambda values: values.update({"s3_last_output": VDD} if "s3_last_output" in values else {}),
     "hold of CLK&!D&!Q left Q"),
    (lambda values: values.update({"s0_previous_supply": values["s0_previous_supply"] * 1.001}
                                  if "s0_previous_supply" in values else {}), "not settled"),
    (lambda values: values.update({"fall_fall_load": -1e-16} if "fall_fall_load" in values else {}),
     "short of"),
    (lambda values: values.update({"output100": VDD} if "output100" in values else {}),
     "bias point 100"),
    (lambda values: values.update({"clk_rise_output": VDD} if "clk_rise_output" in values else {}),
     "window clk_rise"),
])
def test_garbled_measurement_raises(kit_context, fake, result, garble, message):
    fake.garble = garble
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.check(kit_context, result)


def test_failed_run_raises(kit_context, result, monkeypatch):
    def refuse(jobs, build, workers):
        raise spice.SpiceError("deck: ngspice reported at output line 9: Error: no such vector")
    monkeypatch.setattr(spice, "run_jobs", refuse)
    with pytest.raises(CrosscheckError, match="no such vector"):
        crosscheck.check(kit_context, result)


# second simulations against the product's own decks


@pytest.fixture(scope="module")
def extracted_context(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("crosscheck")
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                           models=trimmed_models(kit, CORNER, build=folder),
                           header=read_header(kit.liberty(CORNER), [CELL]), build=folder,
                           workers=crosscheck.WORKERS)


def test_hold_leakage_against_operating_point(extracted_context, monkeypatch):
    # three states keep the product's settling transients short; two of them are 0.2% apart
    description = extracted_context.description
    names = ("CLK&!D&!Q", "!CLK&!D&Q", "CLK&D&!Q")
    states = [state for state in description.leakage_states() if when(state) in names]
    monkeypatch.setattr(type(description), "leakage_states", lambda self: [dict(state) for state in states])
    held = crosscheck.run(extracted_context, [crosscheck.hold_job(extracted_context)])[0]
    powers = crosscheck.hold_figures(extracted_context, held)
    product = {item["when"]: item["power"] for item in leakage.leakage(extracted_context)}
    for name in names:
        print(f"{name}: operating point {product[name] * 1e12:.4f} pW, hold {powers[name] * 1e12:.4f} pW")
        assert crosscheck.within(product[name], powers[name], crosscheck.LEAKAGE_BOUND)

    # the closest pair the bound tells apart, swapped
    pairs = sorted((abs(powers[a] - powers[b]), a, b) for a in names for b in names
                   if a < b and crosscheck.told_apart(powers[a], powers[b], crosscheck.LEAKAGE_BOUND))
    _, first, second = pairs[0]
    assert not crosscheck.within(product[second], powers[first], crosscheck.LEAKAGE_BOUND)
    assert not crosscheck.within(product[first], powers[second], crosscheck.LEAKAGE_BOUND)


def test_clock_capacitance_against_transient_charge(extracted_context):
    clock = extracted_context.description.storage_clock
    held = crosscheck.run(extracted_context, [crosscheck.hold_job(extracted_context)])[0]
    low = crosscheck.quiet_state(extracted_context)
    nodeset = crosscheck.held_nodes(extracted_context, held, low)
    sweep_job = crosscheck.capacitance_job(extracted_context, clock, nodeset)
    charge_job = capacitance_measurement.input_job(extracted_context, clock, [common.CAPACITANCE_SLEW])
    sweep, charge = crosscheck.run(extracted_context, [sweep_job, charge_job])
    second = crosscheck.bias_average(extracted_context, sweep)
    for edge in ("rise", "fall"):
        product = abs(charge[f"p0_{edge}_pin"]) / extracted_context.vdd
        print(f"CLK {edge}: transient {product * 1e15:.4f} fF, small-signal {second * 1e15:.4f} fF")
        assert crosscheck.within(product, second, crosscheck.CAPACITANCE_BOUND)
        assert not crosscheck.within(2 * product, second, crosscheck.CAPACITANCE_BOUND)
