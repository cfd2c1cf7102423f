# ngspice playback of reduced models and full nets

from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from ivory_span.dcalc import playback
from ivory_span.dcalc.response import RAMP_SHARE, Modal, timing
from ivory_span.reduce.hurwitz import approximate
from ivory_span.reduce.network import GROUND, Network
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import reduce
from ivory_span.spice import cache
from ivory_span.spice.ngspice import NgspiceError
from tests.cases.nets.shapes import mesh, three_sink_tree

PS = 1e-12


def driven(shape, ohms) -> Network:
    resistors = [("src", shape.driver, Fraction(1, ohms))] + [(a, b, 1 / r) for a, b, r in shape.segments]
    capacitors = [(node, GROUND, farads) for node, farads in shape.capacitors]
    return Network.from_elements(resistors, capacitors, ["src"] + shape.sinks)


def models(shape, ohms, order: int) -> tuple[dict[str, Modal], dict[str, int]]:
    network = driven(shape, ohms)
    conductance, time = network.elmore_scale("src")
    arithmetic = Arithmetic(Fraction)
    found, orders = {}, {}
    for transfer in reduce(network.scaled(conductance, time), arithmetic).transfer("src", shape.sinks):
        approximation = approximate(arithmetic, transfer, order)
        found[transfer.sink] = Modal.from_rational(approximation.numerator, approximation.denominator, float(time))
        orders[transfer.sink] = approximation.order
    return found, orders


def play(tmp_path: Path, found: dict[str, Modal], slews, label: str):
    drive = playback.Drive("src", (), tuple(found))
    points = [playback.Point(slew, slew / RAMP_SHARE + 10 * max(abs(float(np.sum(m.residues / m.poles ** 2).real))
                                                               for m in found.values())) for slew in slews]
    text = playback.deck("playback", label, "src", playback.modal_circuit("src", found), drive, points)
    timings, _ = playback.run(text, label, len(points), drive, points, tmp_path / "cache", tmp_path / "runs")
    return points, timings


@pytest.mark.parametrize("order", [11, 12, 13, 14, 15])
def test_orders_11_to_15_play_back_through_modal_sections(tmp_path, order):
    shape = mesh(4, 4, 1)
    found, orders = models(shape, 100, order)
    assert set(orders.values()) == {order}
    complex_pairs = sum(1 for model in found.values() for pole, _ in model.sections() if pole.imag)
    points, timings = play(tmp_path, found, [5 * PS, 50 * PS], f"mesh_4x4 order {order}")
    print(f"order {order}: {complex_pairs} complex pairs over the sinks", flush=True)
    for i, point in enumerate(points):
        for j, (sink, model) in enumerate(found.items()):
            closed = timing(model, point.slew, point.window)
            played = timings[i][j]
            print(f"  {sink} at {point.slew / PS:g} ps: closed form {closed.delay / PS:.4f}/{closed.slew / PS:.4f} ps, "
                  f"playback {played.delay / PS:.4f}/{played.slew / PS:.4f} ps", flush=True)
            assert played.delay / PS == pytest.approx(closed.delay / PS, rel=5e-4, abs=0.02)
            assert played.slew / PS == pytest.approx(closed.slew / PS, rel=5e-4, abs=0.02)


def test_complex_pairs_play_back_like_the_closed_form(tmp_path):
    shape = three_sink_tree()
    found, orders = models(shape, 500, 4)
    assert any(pole.imag for model in found.values() for pole, _ in model.sections())
    points, timings = play(tmp_path, found, [25 * PS], "three_sink_tree order 4")
    for j, model in enumerate(found.values()):
        closed = timing(model, points[0].slew, points[0].window)
        assert timings[0][j].delay / PS == pytest.approx(closed.delay / PS, rel=5e-4, abs=0)
        assert timings[0][j].slew / PS == pytest.approx(closed.slew / PS, rel=5e-4, abs=0)


def test_the_closed_form_matches_an_s_xfer_run_at_one_point(tmp_path):
    # Second simulation: ngspice's own Laplace block, written apart from the modal sections
    shape = three_sink_tree()
    network = driven(shape, 500)
    conductance, time = network.elmore_scale("src")
    arithmetic = Arithmetic(Fraction)
    transfer = reduce(network.scaled(conductance, time), arithmetic).transfer("src", shape.sinks)[2]
    assert transfer.sink == "c14"
    approximation = approximate(arithmetic, transfer, 4)
    model = Modal.from_rational(approximation.numerator, approximation.denominator, float(time))
    slew = 25 * PS
    window = slew / RAMP_SHARE + 10 * 100 * PS
    closed = timing(model, slew, window)

    # s_xfer's own integration needs a step of a thousandth of the ramp to settle within 0.1%
    step = slew / RAMP_SHARE / 1000
    numerator = " ".join(f"{float(v):.15e}" for v in reversed(list(approximation.numerator[:4])))
    denominator = " ".join(f"{float(v):.15e}" for v in reversed(list(approximation.denominator[:5])))
    assert not any(approximation.numerator[4:]) and not any(approximation.denominator[5:])
    deck = "\n".join([
        "* s_xfer check of the closed form: three_sink_tree c14, order 4",
        f"vin src 0 pwl(0 0 {slew / RAMP_SHARE:.12e} 1)",
        "asink src c14 sink",
        f".model sink s_xfer(gain=1 num_coeff=[{numerator}] den_coeff=[{denominator}] "
        f"denormalized_freq={1 / float(time):.15e})",
        ".control", "set num_threads=1", f"tran {step:.6e} {window:.6e} 0 {step:.6e}",
        "meas tran low when v(c14)=0.2 rise=1", "meas tran mid when v(c14)=0.5 rise=1",
        "meas tran high when v(c14)=0.8 rise=1",
        'echo "point 0 low=$&low mid=$&mid high=$&high"', "quit", ".endc", ".end", ""])
    outcome = cache.run_job(cache.Job(deck, "", (), "s_xfer check"), tmp_path / "cache", tmp_path / "runs")
    from ivory_span.spice.ngspice import read_reports
    values = read_reports(outcome.value, "point", ["low", "mid", "high"], "s_xfer check")[0]
    delay = values["mid"] - slew / RAMP_SHARE / 2
    transition = values["high"] - values["low"]
    print(f"c14 at 25 ps: closed form {closed.delay / PS:.4f}/{closed.slew / PS:.4f} ps, "
          f"s_xfer {delay / PS:.4f}/{transition / PS:.4f} ps")
    assert delay / PS == pytest.approx(closed.delay / PS, rel=2e-3, abs=0)
    assert transition / PS == pytest.approx(closed.slew / PS, rel=2e-3, abs=0)


def test_a_report_without_a_crossing_reads_as_none():
    drive = playback.Drive("src", (), ("a",))
    points = [playback.Point(10 * PS, 1e-9)]
    timings = playback.read_timings("point 0 low0=1e-11 mid0= high0=3e-11\n", drive, points, "test")
    assert timings == [[None]]


def test_a_missing_point_fails():
    drive = playback.Drive("src", (), ("a",))
    points = [playback.Point(10 * PS, 1e-9), playback.Point(20 * PS, 1e-9)]
    with pytest.raises(NgspiceError, match="reported points"):
        playback.read_timings("point 0 low0=1e-11 mid0=2e-11 high0=3e-11\n", drive, points, "test")


def test_a_garbled_report_fails():
    drive = playback.Drive("src", (), ("a",))
    with pytest.raises(NgspiceError, match="unparsed"):
        playback.read_timings("point 0 low0=1e-11 mid0=x high0=3e-11\n", drive, [playback.Point(10 * PS, 1e-9)], "test")


def test_a_deck_without_points_fails():
    with pytest.raises(ValueError, match="no points"):
        playback.deck("playback", "case", "src", "", playback.Drive("src", (), ("a",)), [])
