# Internal power of input pins and of arcs

from pathlib import Path

import pytest

from ivory_span import cli, kits
from ivory_span.characterise import input_power, logic, supply, timing
from ivory_span.characterise.input_power import QuietRequest
from ivory_span.characterise.setting import setting_of
from ivory_span.spice.deck import PLACEHOLDER
from ivory_span.spice.ngspice import NgspiceError

from .test_timing import SETTING, VDD

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "spec" / "ivory.toml"


def table_of(inputs, rule):
    return {vector: int(bool(rule(*vector))) for vector in logic.vectors(inputs)}


def test_quiet_states_switch_no_output():
    nand2 = {"Y": table_of(["A", "B"], lambda a, b: not (a and b))}
    assert [state.when for state in logic.quiet_states(["A", "B"], "A", nand2)] == ["!B"]
    assert [state.when for state in logic.quiet_states(["A", "B"], "B", nand2)] == ["!A"]
    assert logic.output_levels(["A", "B"], "B", logic.quiet_states(["A", "B"], "B", nand2)[0], nand2) == {"Y": 1}

    # An inverter's and an xor's inputs switch the output in every state
    assert logic.quiet_states(["A"], "A", {"Y": table_of(["A"], lambda a: not a)}) == ()
    xor2 = {"X": table_of(["A", "B"], lambda a, b: a != b)}
    assert logic.quiet_states(["A", "B"], "B", xor2) == ()

    # A mux's data input is quiet whenever the select takes the other one, at either level of it
    mux2 = {"X": table_of(["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0)}
    assert [state.when for state in logic.quiet_states(["A0", "A1", "S"], "A0", mux2)] == ["!A1&S", "A1&S"]
    assert [state.when for state in logic.quiet_states(["A0", "A1", "S"], "S", mux2)] == ["!A0&!A1", "A0&A1"]
    levels = logic.output_levels(["A0", "A1", "S"], "S", logic.quiet_states(["A0", "A1", "S"], "S", mux2)[1], mux2)
    assert levels == {"X": 1}


NAND2 = kits.CellFacts("ihp-sg13g2", "sg13g2_nand2_1", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",), 7.2576)
REQUEST = QuietRequest("A", logic.SideState((("B", 0),), ""), (50.0, 100.0), (("Y", 1, 1e-15),))

# The input's rise returns 2.4 fJ to the supply and its fall draws 3.6 fJ, over 2 ns each, at a
# leakage of 1 nA at 1.2 V
LEAKAGE_AMPERES = 1e-9
INTERVAL = 2e-9
DRAWN = {1: -2.4e-15, 2: 3.6e-15}


def quiet_report(**changes):
    report = {"window": 2e-9, "settled1_y": VDD, "settled2_y": VDD}
    for edge in supply.EDGES:
        report |= {f"interval{edge}": INTERVAL,
                   f"supply_charge{edge}_vdd": -(DRAWN[edge] + LEAKAGE_AMPERES * VDD * INTERVAL) / VDD,
                   f"supply_tail{edge}_vdd": -LEAKAGE_AMPERES, f"supply_leakage{edge}_vdd": -LEAKAGE_AMPERES}
    report.update(changes)
    return report


def test_quiet_deck_fills_every_field():
    deck = input_power.quiet_deck(SETTING, NAND2, REQUEST)
    assert not PLACEHOLDER.search(deck)
    assert deck.startswith("* ivory-span input power deck: sg13g2_nand2_1 at typ, input A switching with side state !B")
    assert "vside_B B 0 0\n" in deck
    assert "cload_Y Y 0 1e-15\n" in deck
    assert deck.count("repeat 4\n") == 2
    assert "  meas tran settled2_y find v(Y) at=$&t_end" in deck
    assert ("if abs(settled1_y - 1.2) <= 0.006 & abs(settled2_y - 1.2) <= 0.006 & "
            "(supply_settled = 1 | const.attempt_count = 4)") in deck

    # No load is charged, so nothing is taken off for it
    assert "let internal1 = -(1.2 * supply_charge1_vdd) - (0) - " in deck
    assert "let internal2 = -(1.2 * supply_charge2_vdd) - (0) - " in deck
    with pytest.raises(ValueError, match="needs a slew"):
        input_power.quiet_deck(SETTING, NAND2, QuietRequest("A", REQUEST.state, (), REQUEST.outputs))


def test_reduce_quiet_takes_off_leakage():
    point = input_power.reduce_quiet(quiet_report(), REQUEST, SETTING)

    # The header's energy unit is 1 fF * (1 mV)^2 = 1e-21 J
    assert point.tables["rise_power"] == pytest.approx(-2.4e6)
    assert point.tables["fall_power"] == pytest.approx(3.6e6)
    assert point.supply_energy["fall"] == pytest.approx(3.6e-15 + 2.4e-18)


@pytest.mark.parametrize("name", ["window", "settled1_y", "interval2", "supply_charge1_vdd", "supply_tail2_vdd",
                                  "supply_leakage1_vdd"])
def test_reduce_quiet_fails_without_a_figure(name):
    assert input_power.reduce_quiet(quiet_report(**{name: None}), REQUEST, SETTING) is None
    report = quiet_report()
    del report[name]
    assert input_power.reduce_quiet(report, REQUEST, SETTING) is None


@pytest.mark.parametrize("name", ["settled1_y", "settled2_y"])
@pytest.mark.parametrize("fraction, kept", [(0.004, True), (0.006, False)])
def test_reduce_quiet_needs_the_output_at_its_rail(name, fraction, kept):
    report = quiet_report(**{name: VDD - fraction * VDD})
    assert (input_power.reduce_quiet(report, REQUEST, SETTING) is not None) == kept


@pytest.mark.parametrize("edge", supply.EDGES)
@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_reduce_quiet_keeps_whether_the_supply_current_was_at_leakage(edge, share, kept):
    # 1% of 2.4 + 3.6 fJ is 0.06 fJ, a tail current 25 nA off leakage over 2 ns at 1.2 V
    offset = share * supply.SETTLE_SHARE * 6e-15 / (VDD * INTERVAL)
    assert supply.SETTLE_SHARE * 6e-15 / (VDD * INTERVAL) == pytest.approx(25e-9)
    report = quiet_report(**{f"supply_tail{edge}_vdd": -LEAKAGE_AMPERES + offset})
    point = input_power.reduce_quiet(report, REQUEST, SETTING)
    assert point.supply_share == pytest.approx(share * supply.SETTLE_SHARE)
    assert input_power.accepted(report, REQUEST, SETTING, last=False) == kept
    assert input_power.accepted(report, REQUEST, SETTING, last=True)


def quiet_line(kind, index, **changes):
    values = quiet_report(**changes)
    return f"{kind} {index} " + " ".join(f"{name}={'' if values[name] is None else values[name]}"
                                         for name in input_power.attempt_names(SETTING, REQUEST))


def test_read_quiet_takes_each_slew():
    lines = [quiet_line("attempt", 0), quiet_line("point", 0),
             quiet_line("attempt", 1, supply_tail1_vdd=-1e-6),
             quiet_line("attempt", 1, window=4e-9, supply_charge2_vdd=-2.5e-15),
             quiet_line("point", 1, window=4e-9, supply_charge2_vdd=-2.5e-15)]
    points, attempts = input_power.read_quiet("\n".join(lines), REQUEST, SETTING, "nand2 A !B")
    assert attempts == 3
    assert [point.window for point in points] == [2e-9, 4e-9]
    # 2.5 fC drawn at 1.2 V is 3 fJ, less 2.4 aJ of leakage over 2 ns
    assert points[1].tables["fall_power"] == pytest.approx(3.6e6 - 0.6e6 - 0.0024e6)
    found = input_power.input_power(REQUEST, points)
    assert found.index_1 == [50.0, 100.0]
    assert found.tables["rise_power"] == pytest.approx([-2.4e6, -2.4e6])
    with pytest.raises(ValueError, match="1 points for 2 slews"):
        input_power.input_power(REQUEST, points[:1])


def test_read_quiet_measures_the_last_attempt_off_leakage_and_leaves_its_power_out():
    lines = [quiet_line("attempt", 0, supply_tail2_vdd=-1e-6)] * 4 + [quiet_line("point", 0, supply_tail2_vdd=-1e-6)]
    lines += [quiet_line("attempt", 1), quiet_line("point", 1)]
    points, attempts = input_power.read_quiet("\n".join(lines), REQUEST, SETTING, "nand2 A !B")
    assert attempts == 5
    assert points[0].supply_share > supply.SETTLE_SHARE
    assert points[1].supply_share <= supply.SETTLE_SHARE
    found = input_power.input_power(REQUEST, points)
    assert found.supply_share == points[0].supply_share
    assert not found.supply_settled
    assert input_power.input_power(REQUEST, points[::-1]).supply_share == points[0].supply_share


@pytest.mark.parametrize("lines, message", [
    ([quiet_line("attempt", 0, supply_tail2_vdd=-1e-6), quiet_line("point", 0, supply_tail2_vdd=-1e-6)],
     "attempt 1 was measured but had not settled"),
    ([quiet_line("attempt", 0, settled2_y=0.6)] * 4, "outputs not at their rails"),
    ([quiet_line("attempt", 0), quiet_line("point", 0).replace("supply_charge2_vdd=", "supply_charge2_vdd=3e-15x")],
     "unparsed value '3e-15x"),
    ([quiet_line("attempt", 0).replace(" supply_leakage1_vdd=-1e-09", "")], r"lacks \['supply_leakage1_vdd'\]"),
    ([quiet_line("attempt", 0), quiet_line("point", 0, supply_charge1_vdd=None)], "do not repeat its last attempt"),
    ([quiet_line("attempt", 0)], "printed no measurements"),
], ids=["current", "rail", "garbled", "missing", "failed", "unmeasured"])
def test_read_quiet_faults(lines, message):
    text = "\n".join(lines + [quiet_line("attempt", 1), quiet_line("point", 1)])
    with pytest.raises(NgspiceError, match=message):
        input_power.read_quiet(text, REQUEST, SETTING, "nand2 A !B")


# Runs of the kits' netlists

@pytest.mark.ngspice
def test_inverter_energy_is_the_load_charge_and_a_small_internal_part(tmp_path):
    kit, corner = cli.kit_and_corner(str(SPEC), "sky130hd", "tt_025C_1v80")
    setting = setting_of(kit, corner)
    facts = kits.cell_facts(setting.files, "sky130_fd_sc_hd__inv_1")
    arc = logic.arcs(["A"], "Y", {(0,): 1, (1,): 0})[0]
    state = arc.states[0]
    assert timing.output_edges(state) == ("fall", "rise")

    # The largest load index of the kit's inv_1 tables, 0.1812843 pF, at a slew of 0.1224745 ns
    point = timing.TimingPoint(0.1224745, 0.1812843)
    outcome = timing.measure(setting, facts, arc, state, [point], None, tmp_path / "cache", tmp_path / "runs")
    measured = outcome.value.points[0]
    print(f"supply energy {measured.supply_energy}, rise_power {measured.tables['rise_power']:.6f} pJ, "
          f"fall_power {measured.tables['fall_power']:.6f} pJ")

    # The supply charges the load on the output's rise: C * V^2 = 0.1812843 pF * (1.8 V)^2
    # = 0.5873611 pJ, which the supply delivers, half into the load and half into the PMOS.
    # The internal part (short-circuit current and the cell's own nodes) is a few fJ, under
    # 4% of it. Half of C * V^2 taken off instead would leave 0.29 pJ in rise_power.
    load_energy = 0.1812843e-12 * 1.8 ** 2
    assert load_energy == pytest.approx(0.5873611e-12)
    assert 1.0 < measured.supply_energy["rise"] / load_energy < 1.04
    assert 0.0 < measured.tables["rise_power"] < 0.04 * 0.5873611

    # On the output's fall the load discharges to ground, so the supply gives only the
    # internal part, and a swapped edge would put the whole 0.587 pJ here
    assert abs(measured.supply_energy["fall"]) < 0.03 * load_energy
    assert abs(measured.tables["fall_power"]) < 0.03 * 0.5873611
    assert measured.tables["rise_power"] == pytest.approx(
        (measured.supply_energy["rise"] - load_energy) / 1e-12, abs=1e-5)


@pytest.mark.ngspice
def test_nand_input_energy_where_its_output_holds(tmp_path):
    kit, corner = cli.kit_and_corner(str(SPEC), "sky130hd", "tt_025C_1v80")
    setting = setting_of(kit, corner)
    facts = kits.cell_facts(setting.files, "sky130_fd_sc_hd__nand2_1")
    tables = {"Y": table_of(["A", "B"], lambda a, b: not (a and b))}
    state = logic.quiet_states(["A", "B"], "A", tables)[0]
    request = QuietRequest("A", state, (0.01, 1.5), (("Y", 1, 0.5e-15),))
    outcome = input_power.measure(setting, facts, request, tmp_path / "cache", tmp_path / "runs")
    points, attempts = outcome.value
    for slew, point in zip(request.index_1, points):
        print(f"A with !B at {slew} ns: {point.tables} after a window of {point.window:g} s")

    # The rise couples charge back into the supply and the fall draws a little more than that
    for point in points:
        assert point.tables["rise_power"] < 0 < point.tables["fall_power"]
        assert 0 < point.tables["rise_power"] + point.tables["fall_power"] < 0.5 * point.tables["fall_power"]
    assert attempts >= len(request.index_1)
