# Sink response of reduced transfer functions

import math
from fractions import Fraction

import numpy as np
import pytest

from ivory_span.dcalc.response import Modal, ResponseError, crossing, elmore, timing
from ivory_span.reduce.hurwitz import approximate
from ivory_span.reduce.network import GROUND, Network
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import reduce


def line(segments: int, ohms, farads) -> Network:
    """A uniform RC line of equal segments from in to out, each segment's capacitance at its far end."""
    nodes = ["in"] + [f"x{i}" for i in range(1, segments)] + ["out"]
    resistors = [(a, b, Fraction(segments) / Fraction(ohms)) for a, b in zip(nodes, nodes[1:])]
    capacitors = [(node, GROUND, Fraction(farads) / segments) for node in nodes[1:]]
    return Network.from_elements(resistors, capacitors, ["in", "out"])


def modal(network: Network, order: int, field=Fraction) -> Modal:
    conductance, time = network.elmore_scale("in")
    scaled = network.scaled(conductance, time)
    if field is float:
        scaled = scaled.converted(float)
    arithmetic = Arithmetic(field)
    (transfer,) = reduce(scaled, arithmetic).transfer("in", ["out"])
    approximation = approximate(arithmetic, transfer, order)
    assert approximation.order == order
    return Modal.from_rational(approximation.numerator, approximation.denominator, float(time))


# Closed forms by hand

def test_one_rc_section_has_its_50_percent_step_delay_at_rc_ln_2():
    ohms, farads = 200, Fraction(3, 10**14)
    model = modal(line(1, ohms, farads), 1)
    rc = ohms * float(farads)
    found = timing(model, 0.0, 20 * rc)
    print(f"one section: 50% at {found.delay:.6e} s against RC ln 2 = {rc * math.log(2):.6e} s")
    assert found.delay == pytest.approx(rc * math.log(2), rel=1e-9, abs=0)
    assert found.slew == pytest.approx(rc * math.log(4), rel=1e-9, abs=0)


def test_one_rc_section_ramp_response_by_hand():
    rc = 6e-12
    model = Modal(np.array([-1 / rc + 0j]), np.array([1 / rc + 0j]))
    slew = 12e-12
    rise = slew / 0.6
    for t in (0.3 * rise, rise, 3 * rise):
        inside = (t - rc * (1 - math.exp(-t / rc))) / rise
        after = (t - (t - rise) - rc * (math.exp(-(t - rise) / rc) - math.exp(-t / rc))) / rise
        expected = inside if t <= rise else after
        assert float(model.ramp(slew, t)) == pytest.approx(expected, rel=1e-9)


def test_a_uniform_line_of_200_segments_reaches_half_at_0_379_rc():
    ohms, farads = 1000, Fraction(1, 10**13)
    model = modal(line(200, ohms, farads), 8, float)
    rc = ohms * float(farads)
    found = timing(model, 0.0, 20 * rc)
    print(f"200 segments: far-end 50% step delay {found.delay / rc:.4f} RC")
    assert found.delay == pytest.approx(0.379 * rc, rel=0.01, abs=0)


def test_the_elmore_delay_of_one_section_is_rc():
    rc = 4e-12
    assert elmore(Modal(np.array([-1 / rc + 0j]), np.array([1 / rc + 0j]))) == pytest.approx(rc, rel=1e-12, abs=0)


# Bad input

def test_a_response_that_never_reaches_the_level_fails():
    model = Modal(np.array([-1e10 + 0j]), np.array([0.4e10 + 0j]))
    with pytest.raises(ResponseError, match="never reaches 0.5"):
        crossing(model, 1e-12, 0.5, 1e-9)


def test_a_level_outside_the_swing_fails():
    model = Modal(np.array([-1e10 + 0j]), np.array([1e10 + 0j]))
    with pytest.raises(ResponseError, match="level"):
        crossing(model, 1e-12, 1.0, 1e-9)


def test_an_improper_transfer_function_fails():
    with pytest.raises(ResponseError, match="strictly proper"):
        Modal.from_rational([1, 1], [1, 2], 1e-12)


def test_a_transfer_function_without_a_pole_fails():
    with pytest.raises(ResponseError, match="without a pole"):
        Modal.from_rational([1], [1], 1e-12)


def test_a_negative_slew_fails():
    model = Modal(np.array([-1e10 + 0j]), np.array([1e10 + 0j]))
    with pytest.raises(ResponseError, match="slew"):
        model.ramp(-1e-12, [0.0])


def test_an_unstable_model_is_flagged():
    model = Modal(np.array([-1e10 + 0j, 1e9 + 0j]), np.array([1e10 + 0j, 1e8 + 0j]))
    assert not model.stable
