# Wire timing of the test nets

import dataclasses
from pathlib import Path

import pytest

from ivory_span.dcalc import nets, playback, summary
from ivory_span.dcalc.cases import read
from ivory_span.dcalc.nets import Judged, Outcome, Speed
from ivory_span.dcalc.order import Error

INDEX = Path(__file__).resolve().parents[1] / "cases" / "nets" / "cases.toml"
PS = 1e-12


def case(name: str):
    return next(found for found in read(INDEX) if found.name == name)


# held-out points

@pytest.mark.parametrize("sink, slew, expected", [
    ("u2:A", 8.3 * PS, True),
    ("u1:A", 25 * PS, True),
    ("u2:A", 25 * PS, True),
    ("u1:A", 8.3 * PS, False),
], ids=["held-out sink", "held-out slew", "both held out", "both training"])
def test_a_point_is_held_out_by_its_sink_or_its_slew(sink, slew, expected):
    tree = case("three_sink_tree")
    driver = tree.drivers[0]
    assert nets.held_out(tree, driver, sink, slew) is expected
    assert nets.training(tree, driver, sink, slew) is not expected


# point windows

def test_the_window_is_the_ramp_and_ten_time_scales(monkeypatch):
    def no_model(*args, **kwargs):
        raise AssertionError("points must not reduce or approximate")

    monkeypatch.setattr(nets, "reduce_case", no_model)
    monkeypatch.setattr(nets, "model", no_model)
    tree = case("three_sink_tree")
    for time_scale in (tree.time_scale, 3 * tree.time_scale):
        scaled = dataclasses.replace(tree, time_scale=time_scale)
        found = nets.points(scaled, scaled.slews)
        assert [point.slew for point in found] == list(scaled.slews)
        for point in found:
            assert point.window == pytest.approx(point.slew / 0.6 + 10 * time_scale, rel=1e-12)


# reduction

def test_the_three_sink_tree_reduces_to_three_unit_dc_transfers():
    reduced = nets.reduce_case(case("three_sink_tree"))
    assert sorted(reduced.transfers) == [("ud:Y", "u1:A"), ("ud:Y", "u2:A"), ("ud:Y", "u3:A")]
    for transfer in reduced.transfers.values():
        dc = transfer.numerator[0] / transfer.denominator[0]
        print(f"{transfer.sink}: H(0) = {dc!r}")
        assert isinstance(dc, float)
        assert dc == pytest.approx(1, rel=1e-9)


def test_a_bus_keeps_only_each_drivers_own_sinks():
    bus = case("bus_3")
    reduced = nets.reduce_case(bus)
    assert set(reduced.transfers) == {(driver.pin, sink) for driver in bus.drivers for sink in driver.sinks}


# findings

def error(share: float, figure: str = "delay") -> Error:
    return Error("three_sink_tree ud:Y->u2:A at 25 ps", figure, 50 * PS * (1 + 0.05 * share), 50 * PS, share)


def judged(kind="tree", closed=0.5, played=0.5, requested=None, **fields) -> Judged:
    return Judged(kind, requested, requested or 3, [f"{kind}_case"], training=error(0.4), closed_form=error(closed),
                  playback=error(played, "slew"), agreement=error(0.1), orders=(2, 3), **fields)


def refused(kind="mesh") -> Judged:
    return Judged(kind, None, None, [f"{kind}_case"], refused="no order of 1 to 8 meets 2.5% or 1 ps")


@pytest.mark.parametrize("closed, played", [(0.9, 1.2), (1.2, 0.9)])
def test_an_offered_class_that_misses_fails(closed, played):
    found = summary.findings(Outcome([judged(closed=closed, played=played)], None), set())
    print(found)
    assert len(found) == 1
    assert found[0].startswith("class tree misses 5% or 2 ps")
    assert ("held-out worst playback" if played > closed else "held-out worst closed form") in found[0]


@pytest.mark.parametrize("share, count", [(1.0, 0), (1.001, 1)])
def test_a_share_of_one_meets_the_bound_and_just_past_misses(share, count):
    assert len(summary.findings(Outcome([judged(closed=share, played=share)], None), set())) == count


@pytest.mark.parametrize("first, second", [("bus", "tree"), ("tree", "bus")])
def test_only_the_missing_class_of_two_fails(first, second):
    classes = {"bus": judged("bus", closed=1.3), "tree": judged("tree", closed=0.7)}
    found = summary.findings(Outcome([classes[first], classes[second]], None), set())
    assert len(found) == 1
    assert found[0].startswith("class bus misses")


def test_a_refused_class_on_the_pending_list_passes():
    assert summary.findings(Outcome([refused()], None), {"ivory-span:nets:mesh"}) == []


def test_a_refused_class_off_the_pending_list_fails():
    found = summary.findings(Outcome([refused()], None), {"ivory-span:nets:bus"})
    assert len(found) == 1
    assert "class mesh is refused" in found[0] and "not listed as ivory-span:nets:mesh" in found[0]


@pytest.mark.parametrize("requested, key", [(None, "ivory-span:nets:tree"), (12, "ivory-span:nets:tree@12")])
def test_a_met_class_on_the_pending_list_fails(requested, key):
    found = summary.findings(Outcome([judged(requested=requested)], None), {key})
    assert found == [f"class {key.removeprefix('ivory-span:nets:')} meets its bound, so its row {key} must be removed"]


def test_a_class_with_a_failure_fails():
    failure = "three_sink_tree ud:Y->u2:A at 25 ps: the order 3 playback found no crossing"
    found = summary.findings(Outcome([judged(failures=[failure])], None), set())
    assert len(found) == 1
    assert failure in found[0]


# report

def test_the_report_has_every_class_the_requested_order_and_the_speed(tmp_path):
    sinks = {"three_sink_tree ud:Y->u1:A": 9, "three_sink_tree ud:Y->u2:A": None}
    outcome = Outcome([judged("tree"), refused("mesh"), judged("tree", requested=12, first_nonpositive=sinks)],
                      Speed("mesh_32x32_1", 1021, 0.5, 2.0))
    path = tmp_path / "reports" / "nets.md"
    summary.write(outcome, path, "0123abc")
    text = path.read_text()
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert [row.split(" | ")[0] for row in rows[1:4]] == ["| tree", "| mesh", "| tree@12"]
    assert rows[2].split(" | ")[2] == "refused" and rows[2].endswith("| refused |")
    assert "## Class tree at the requested order 12" in text
    assert "| three_sink_tree ud:Y->u1:A | c9 |" in text
    assert "| three_sink_tree ud:Y->u2:A | none |" in text
    assert "## Reduction against one transient" in text
    assert "| mesh_32x32_1 | 1021 | 0.50 | 2.00 | 4.00 |" in text


# ngspice runs

def test_the_three_sink_tree_meets_its_bound_at_25_ps_order_3(tmp_path):
    print("net check of three_sink_tree at 25 ps, order 3", flush=True)
    assert nets.check(case("three_sink_tree"), 25 * PS, 3, tmp_path / "cache", tmp_path / "runs") == []


def test_a_tenth_of_the_reference_step_moves_no_sink(tmp_path, monkeypatch):
    tree = case("three_sink_tree")
    driver = tree.drivers[0]
    slew_points = nets.points(tree, [8.3 * PS])

    def reference(label: str):
        text, switching = nets.reference_deck(tree, driver, slew_points)
        print(f"full net of three_sink_tree at 8.3 ps, step {playback.step(slew_points[0]) / PS:.4g} ps", flush=True)
        timings, _ = playback.run(text, label, 1, switching, slew_points, tmp_path / "cache", tmp_path / "runs")
        return timings[0]

    normal = reference("normal step")
    monkeypatch.setattr(playback, "STEPS_A_RAMP", 10 * playback.STEPS_A_RAMP)
    monkeypatch.setattr(playback, "STEPS_A_WINDOW", 10 * playback.STEPS_A_WINDOW)
    fine = reference("a tenth of the step")
    for sink, coarse, exact in zip(driver.sinks, normal, fine):
        print(f"  {sink}: delay {coarse.delay / PS:.4f} against {exact.delay / PS:.4f} ps, "
              f"slew {coarse.slew / PS:.4f} against {exact.slew / PS:.4f} ps", flush=True)
        for figure in ("delay", "slew"):
            value, expected = getattr(coarse, figure), getattr(exact, figure)
            assert abs(value - expected) <= max(0.0005 * abs(expected), 0.02 * PS)
