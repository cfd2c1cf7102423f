# Effective capacitance and the driver ramp

from collections.abc import Callable, Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..parasitics import nodal
from ..parasitics.spef import Spef
from ..reduce.hurwitz import approximate
from ..reduce.network import Network
from ..reduce.series import Arithmetic
from ..reduce.suppress import Reduction, Transfer, reduce
from .response import MIDDLE, RAMP_SHARE, Modal, Timing, timing

# The fixed point of the effective capacitance is searched this many times at most, and met when
# two steps agree to this share of the net's whole capacitance
ITERATIONS = 50
TOLERANCE = 1e-6

# Largest constant term of the driving-point admittance, as a share of its greatest coefficient
DC_ROUNDING = 1e-9


class DriverError(ValueError):
    pass


@dataclass
class WireModel:
    """One net driven at its driver pin by an ideal ramp: the charge it takes, as its whole
    capacitance times the ramp response of charge, and each sink's response."""

    net: str
    driver: str
    total: float                     # F, wire and sink pins
    charge: Modal                    # Q(s) / (total V(s)), so Q(t) = total * charge.ramp(...)
    sinks: dict[str, Modal]
    orders: dict[str, int]           # order used, each sink and "charge"


@dataclass(frozen=True)
class Drive:
    """The driver's output at the effective capacitance: its 20% to 80% transition, s."""

    capacitance: float               # F
    transition: float                # s
    iterations: int


def loaded(network: Network, loads: Mapping[str, float], ports: tuple[str, ...] | None = None) -> Network:
    """The network with a capacitor to ground at each loaded pin, and the given ports."""
    capacitance = {row: dict(values) for row, values in network.capacitance.items()}
    for pin, farads in loads.items():
        if pin not in network.nodes:
            raise DriverError(f"load on {pin}, which is not a node of the net")
        if not farads >= 0:
            raise DriverError(f"load {farads!r} F on {pin}: must not be negative")
        if farads:
            row = capacitance.setdefault(pin, {})
            row[pin] = row.get(pin, 0) + farads
    return Network(network.nodes, network.ports if ports is None else ports, network.conductance, capacitance)


def wire_model(spef: Spef, net: str, roots, partition_path: Path, loads: Mapping[str, float],
               order: int) -> WireModel:
    """Reduce one net with its sink loads: the transfer to each sink through the partition, and the
    driving-point admittance with every sink open. Couplings to other nets are grounded."""
    network = nodal.network(spef, [net], {})
    drivers = [connection.pin for connection in spef.nets[net].drivers]
    if len(drivers) != 1:
        raise DriverError(f"{spef.path}: net {net} has {len(drivers)} drivers, not one")
    driver = drivers[0]
    sinks = [port for port in network.ports if port != driver]
    network = loaded(network.converted(float), loads)
    total = sum(network.capacitance[node][node] for node in network.nodes if node in network.capacitance)

    # scale by the driver's first segment and the Elmore delay behind it
    conductance, time = network.elmore_scale(driver)
    scaled = network.scaled(conductance, time)
    arithmetic = Arithmetic(float)

    # transfer to each sink, through the partition file's blocks where the net has inner nodes
    reduction = Reduction(scaled, arithmetic)
    if set(scaled.nodes) - set(scaled.ports):
        reduction.run(nodal.blocks(spef, scaled, roots, [net], {}, partition_path))
    models, orders = {}, {}
    for transfer in reduction.transfer(driver, sinks):
        approximation = approximate(arithmetic, transfer, order)
        models[transfer.sink] = Modal.from_rational(approximation.numerator, approximation.denominator, time)
        orders[transfer.sink] = approximation.order

    # driving point with the sinks open: Y / s in the scaled variable, whose constant term is zero
    point = reduce(loaded(scaled, {}, (driver,)), arithmetic)
    numerator, denominator = point.admittance(driver, driver)
    numerator, denominator = np.asarray(numerator, dtype=float), np.asarray(denominator, dtype=float)
    # the constant term is zero up to rounding, because no resistor reaches ground
    if denominator[0] == 0 or abs(numerator[0]) > DC_ROUNDING * np.max(np.abs(numerator)):
        raise DriverError(f"{spef.path}: net {net} has a resistive path to ground at its driver")
    charge = Transfer(driver, numerator[1:] / denominator[0], denominator / denominator[0])
    approximation = approximate(arithmetic, charge, order)
    scale = float(conductance * time) / total
    orders["charge"] = approximation.order
    return WireModel(net, driver, total,
                     Modal.from_rational(approximation.numerator * scale, approximation.denominator, time),
                     models, orders)


def effective_capacitance(model: WireModel, transition: Callable[[float], float]) -> Drive:
    """The capacitance that takes the net's own charge up to the 50% point of the driver's ramp,
    where transition gives the driver's 20% to 80% time in seconds at a load in farads."""
    capacitance = model.total
    for iteration in range(1, ITERATIONS + 1):
        slew = transition(capacitance)
        if not slew > 0:
            raise DriverError(f"net {model.net}: driver transition {slew!r} s at {capacitance:.6g} F")
        middle = slew / RAMP_SHARE * MIDDLE
        following = model.total * float(model.charge.ramp(slew, middle)) / MIDDLE
        if not 0 < following <= model.total * (1 + TOLERANCE):
            raise DriverError(f"net {model.net}: effective capacitance {following:.6g} F outside (0, "
                              f"{model.total:.6g}] F at a transition of {slew:.6g} s")
        if abs(following - capacitance) <= TOLERANCE * model.total:
            return Drive(following, transition(following), iteration)
        capacitance = following
    raise DriverError(f"net {model.net}: the effective capacitance did not settle in {ITERATIONS} steps "
                      f"(last {capacitance:.6g} F)")


def sink_timing(model: WireModel, sink: str, drive: Drive) -> Timing:
    """The sink's 50% time less the driver ramp's, and its 20% to 80% transition."""
    if sink not in model.sinks:
        raise DriverError(f"net {model.net}: {sink} is not a sink")
    return timing(model.sinks[sink], drive.transition)
