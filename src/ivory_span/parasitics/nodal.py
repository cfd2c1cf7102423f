# Nodal matrices of a net or a coupled group

import math
from collections.abc import Mapping, Sequence
from fractions import Fraction
from pathlib import Path

import networkx

from ivory_span.reduce import partition
from ivory_span.reduce.network import GROUND, Network, NetworkError
from ivory_span.reduce.partition import Block, PartitionError

from .partition import PartitionFileError
from .spef import Spef


class NodalError(ValueError):
    pass


def source(pin: str) -> str:
    """The node behind a driver pin's driver resistance."""
    return f"source({pin})"


def groups(spef: Spef) -> list[list[str]]:
    """The nets joined by coupling capacitors, each group in file order, groups in the order of
    their first net."""
    graph = networkx.Graph()
    graph.add_nodes_from(spef.nets)
    for net in spef.nets.values():
        for capacitor in net.coupling_capacitors:
            ends = {spef.owner(capacitor.node), spef.owner(capacitor.other)} - {None}
            if len(ends) == 2:
                graph.add_edge(*ends)
    order = {name: i for i, name in enumerate(spef.nets)}
    found = [sorted(component, key=order.__getitem__) for component in networkx.connected_components(graph)]
    return sorted(found, key=lambda group: order[group[0]])


def checked_nets(spef: Spef, nets: Sequence[str]) -> list[str]:
    if isinstance(nets, str):
        raise NodalError(f"{spef.path}: the nets must be a list of net names, not the string {nets!r}")
    nets = list(nets)
    if not nets:
        raise NodalError(f"{spef.path}: no net is given")
    for name in nets:
        if name not in spef.nets:
            raise NodalError(f"{spef.path}: net {name} has no *D_NET in the file")
    if len(set(nets)) != len(nets):
        raise NodalError(f"{spef.path}: a net is named twice in {', '.join(nets)}")
    return nets


def checked_drivers(spef: Spef, nets: list[str], drivers: Mapping[str, object]) -> dict[str, Fraction]:
    """Driver resistances in ohms as Fractions, each on a driver pin of a net of the group."""
    if not isinstance(drivers, Mapping):
        raise NodalError(f"{spef.path}: the driver resistances must map a pin to ohms, not {drivers!r}")
    resistances = {}
    for pin, ohms in drivers.items():
        net = spef.pins.get(pin)
        if net not in nets or not spef.nets[net].connections[pin].drives:
            raise NodalError(f"{spef.path}: {pin} is not a driver pin of net {' or '.join(nets)}")
        try:
            if isinstance(ohms, bool) or (isinstance(ohms, float) and not math.isfinite(ohms)):
                raise ValueError(ohms)
            value = Fraction(ohms)
        except (TypeError, ValueError):
            raise NodalError(f"{spef.path}: driver resistance {ohms!r} of {pin} is not a number") from None
        if value <= 0:
            raise NodalError(f"{spef.path}: driver resistance {ohms} of {pin} must be positive")
        resistances[pin] = value
    return resistances


def appearances(spef: Spef) -> dict[str, int]:
    """Every node named in the file, with the line where it is first named, in file order."""
    named = []
    for net in spef.nets.values():
        named += [(connection.line, connection.pin) for connection in net.connections.values()]
        for element in net.ground_capacitors + net.coupling_capacitors + net.resistors:
            named += [(element.line, node) for node in (element.node, element.other) if node is not None]
    first: dict[str, int] = {}
    for line, node in sorted(named, key=lambda item: item[0]):
        first.setdefault(node, line)
    return first


def couplings(spef: Spef, inside: set[str]) -> list[tuple[str, str, Fraction]]:
    """Coupling capacitors with an end in inside, an end outside grounded. A pair of nodes listed
    by the nets at both ends is one capacitor, and the reader has checked that both agree."""
    listed: dict[frozenset, tuple[str, str, str, Fraction]] = {}
    for net in spef.nets.values():
        for capacitor in net.coupling_capacitors:
            if capacitor.node not in inside and capacitor.other not in inside:
                continue
            pair = frozenset((capacitor.node, capacitor.other))
            first = listed.get(pair)
            if first is None:
                listed[pair] = (net.name, capacitor.node, capacitor.other, capacitor.value)
            elif first[0] == net.name:
                listed[pair] = first[:3] + (first[3] + capacitor.value,)
    stamped = []
    for _, node, other, value in listed.values():
        ends = [end for end in (node, other) if end in inside]
        stamped.append((ends[0], ends[1] if len(ends) == 2 else GROUND, value))
    return stamped


def network(spef: Spef, nets: Sequence[str], drivers: Mapping[str, object]) -> Network:
    """G + sC of the nets, values in ohms, farads and siemens kept as Fractions. A driver pin given a
    resistance is fed from the port source(PIN) through it, and every other driver pin and every sink
    pin is a port."""
    nets = checked_nets(spef, nets)
    resistances = checked_drivers(spef, nets, drivers)
    first = appearances(spef)

    # find each net's nodes
    members: dict[str, list[str]] = {name: [] for name in nets}
    for node in first:
        owner = spef.owner(node)
        if owner in members:
            members[owner].append(node)
    inside = {node for nodes in members.values() for node in nodes}
    for node in [GROUND] + [source(pin) for pin in resistances]:
        if node in inside:
            raise NodalError(f"{spef.path}:{first[node]}: node {node} clashes with a name that the "
                             f"nodal matrices keep for themselves")

    # check every node reaches a driver through resistors
    for name in nets:
        net = spef.nets[name]
        pins = [connection.pin for connection in net.drivers]
        if not pins:
            raise NodalError(f"{spef.path}:{net.line}: net {name} has no driver connection (an *I pin of "
                             f"direction O or B, or a *P port of direction I or B)")
        graph = networkx.Graph()
        graph.add_nodes_from(members[name])
        graph.add_edges_from((resistor.node, resistor.other) for resistor in net.resistors)
        reached = set().union(*(networkx.node_connected_component(graph, pin) for pin in pins))
        for node in members[name]:
            if node not in reached:
                raise NodalError(f"{spef.path}:{first[node]}: net {name}: node {node} has no resistive path "
                                 f"to the driver {' or '.join(pins)}")

    # stamp the elements
    resistors = [(source(pin), pin, 1 / ohms) for pin, ohms in resistances.items()]
    capacitors = []
    for name in nets:
        net = spef.nets[name]
        resistors += [(resistor.node, resistor.other, 1 / resistor.value) for resistor in net.resistors]
        capacitors += [(capacitor.node, GROUND, capacitor.value) for capacitor in net.ground_capacitors]
    capacitors += couplings(spef, inside)
    capacitors = [capacitor for capacitor in capacitors if capacitor[2] != 0]

    # list the driver ports, then the sinks
    ports = []
    for name in nets:
        for connection in spef.nets[name].drivers:
            ports.append(source(connection.pin) if connection.pin in resistances else connection.pin)
    for name in nets:
        ports += [connection.pin for connection in spef.nets[name].sinks]
    try:
        return Network.from_elements(resistors, capacitors, ports)
    except NetworkError as error:
        raise NodalError(f"{spef.path}: nets {', '.join(nets)}: {error}") from error


def blocks(spef: Spef, network: Network, roots: Mapping[str, Block], nets: Sequence[str],
           drivers: Mapping[str, object], path) -> list[Block]:
    """The root blocks of the nets from the partition file at path, each driver pin given a
    resistance added to the inner nodes of its net's root, checked against the network."""
    nets = checked_nets(spef, nets)
    resistances = checked_drivers(spef, nets, drivers)
    path = Path(path)

    found = []
    for name in nets:
        root = roots.get(name)
        if root is None:
            raise PartitionFileError(path, None, f"net {name} has no block tree")
        pins = tuple(connection.pin for connection in spef.nets[name].drivers if connection.pin in resistances)
        found.append(Block(root.name, root.inner + pins, root.children))
    try:
        partition.check(found, network.nodes, network.ports)
    except PartitionError as error:
        raise PartitionFileError(path, None, str(error)) from error
    return found
