# Effective capacitance and the driver ramp

import math

import pytest

from ivory_span.dcalc import driver
from ivory_span.dcalc.driver import Drive, DriverError, effective_capacitance, wire_model
from ivory_span.dcalc.response import RAMP_SHARE
from ivory_span.parasitics import partition, spef

from ..parasitics.test_spef import header, write

OHMS = 1000.0
FARADS = 50e-15

# One segment of 1000 ohm from the driver to a sink node, all of its 50 fF at the sink
ONE_SEGMENT = header() + """
*D_NET n 50
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u2:A 50
*RES
1 u1:Y u2:A 1000
*END
"""

# The same net split in two segments with a node between, for a second driver
SPLIT = header() + """
*D_NET n 6
*CONN
*I u1:Y O
*I u2:A I
*I u3:Y O
*CAP
1 n:1 2
2 u2:A 4
*RES
1 u1:Y n:1 100
2 n:1 u2:A 200
3 n:1 u3:Y 50
*END
"""

TREE = header() + """
*D_NET n 9
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 n:1 2
2 n:2 3
3 u2:A 1
4 u3:A 3
*RES
1 u1:Y n:1 40
2 n:1 u2:A 90
3 n:1 n:2 60
4 n:2 u3:A 130
*END
"""


def model(tmp_path, text: str, part: str, loads=None, order: int = 4):
    path = write(tmp_path, text)
    part_path = tmp_path / "small.part"
    part_path.write_text(part)
    return wire_model(spef.read(path), "n", partition.read(part_path), part_path, loads or {}, order)


def one_segment(tmp_path, loads=None):
    return model(tmp_path, ONE_SEGMENT, "net n\nblock n nodes\n", loads, order=1)


def hand_ceff(transition: float, resistance: float, capacitance: float) -> float:
    """A ramp into R and then C: the capacitor's voltage at the ramp's 50% point, doubled, times C."""
    rise = transition / RAMP_SHARE
    middle = rise / 2
    tau = resistance * capacitance
    voltage = (middle - tau * (1 - math.exp(-middle / tau))) / rise
    return 2 * capacitance * voltage


def test_effective_capacitance_of_one_segment_by_hand(tmp_path):
    wire = one_segment(tmp_path)
    assert wire.total == pytest.approx(FARADS, rel=1e-12, abs=0)
    found = effective_capacitance(wire, lambda farads: 60e-12)
    expected = hand_ceff(60e-12, OHMS, FARADS)
    print(f"Ceff {found.capacitance * 1e15:.4f} fF against {expected * 1e15:.4f} fF by hand")
    assert found.capacitance == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected == pytest.approx(18.394e-15, rel=1e-4, abs=0)
    assert found.transition == 60e-12


def test_slower_ramp_sees_more_of_the_net(tmp_path):
    wire = one_segment(tmp_path)
    fast = effective_capacitance(wire, lambda farads: 20e-12).capacitance
    slow = effective_capacitance(wire, lambda farads: 600e-12).capacitance
    assert fast < slow < FARADS
    assert slow == pytest.approx(hand_ceff(600e-12, OHMS, FARADS), rel=1e-6, abs=0)


def test_fixed_point_with_a_load_dependent_transition(tmp_path):
    wire = model(tmp_path, TREE, "net n\nblock n nodes n:1 n:2\n")

    def transition(farads):
        return 15e-12 + 4000.0 * farads

    found = effective_capacitance(wire, transition)
    again = wire.total * float(wire.charge.ramp(found.transition, found.transition / RAMP_SHARE / 2)) / 0.5
    assert found.transition == pytest.approx(transition(found.capacitance), rel=1e-12, abs=0)
    assert again == pytest.approx(found.capacitance, rel=1e-5, abs=0)
    assert 0 < found.capacitance < wire.total
    assert found.iterations > 1


def test_sink_loads_add_to_the_net(tmp_path):
    bare = model(tmp_path, TREE, "net n\nblock n nodes n:1 n:2\n")
    loaded = model(tmp_path, TREE, "net n\nblock n nodes n:1 n:2\n", {"u2:A": 2e-15, "u3:A": 5e-15})
    assert loaded.total - bare.total == pytest.approx(7e-15, rel=1e-9, abs=0)
    drive = Drive(0.0, 30e-12, 0)
    near = driver.sink_timing(loaded, "u2:A", drive)
    far = driver.sink_timing(loaded, "u3:A", drive)
    assert far.delay > near.delay > driver.sink_timing(bare, "u2:A", drive).delay


def test_unsettled_iteration_fails(tmp_path):
    wire = one_segment(tmp_path)
    calls = []

    def alternating(farads):
        calls.append(farads)
        return 10e-12 if len(calls) % 2 else 900e-12

    with pytest.raises(DriverError, match="did not settle"):
        effective_capacitance(wire, alternating)
    assert len(calls) == driver.ITERATIONS


def test_nonpositive_transition_fails(tmp_path):
    with pytest.raises(DriverError, match="driver transition"):
        effective_capacitance(one_segment(tmp_path), lambda farads: 0.0)


def test_bad_loads_fail(tmp_path):
    with pytest.raises(DriverError, match="not a node"):
        one_segment(tmp_path, {"u9:A": 1e-15})
    with pytest.raises(DriverError, match="must not be negative"):
        one_segment(tmp_path, {"u2:A": -1e-15})


def test_two_drivers_fail(tmp_path):
    with pytest.raises(DriverError, match="2 drivers"):
        model(tmp_path, SPLIT, "net n\nblock n nodes n:1\n")


def test_unknown_sink_fails(tmp_path):
    with pytest.raises(DriverError, match="not a sink"):
        driver.sink_timing(one_segment(tmp_path), "u1:Y", Drive(0.0, 30e-12, 0))
