# Nodal matrices of an RC network

from dataclasses import dataclass
from fractions import Fraction

import networkx as nx

GROUND = "0"


class NetworkError(ValueError):
    pass


@dataclass
class Network:
    """Y(s) = G + sC over the named nodes, ground left out. conductance and capacitance hold
    every nonzero entry of the symmetric matrices, diagonal included, as row -> column -> value."""

    nodes: tuple[str, ...]
    ports: tuple[str, ...]
    conductance: dict[str, dict[str, object]]
    capacitance: dict[str, dict[str, object]]

    @classmethod
    def from_elements(cls, resistors, capacitors, ports) -> "Network":
        """Stamp resistors (a, b, conductance) and capacitors (a, b, capacitance), where b can be
        ground ("0"). Nodes are taken in the order they first appear."""
        nodes: dict[str, None] = {}
        conductance: dict[str, dict[str, object]] = {}
        capacitance: dict[str, dict[str, object]] = {}

        # stamp both kinds of element
        for kind, elements, matrix in (("resistor", resistors, conductance),
                                       ("capacitor", capacitors, capacitance)):
            for a, b, value in elements:
                if a == b:
                    raise NetworkError(f"{kind} from {a} to itself")
                if a == GROUND and b == GROUND:
                    raise NetworkError(f"{kind} with both ends on ground")
                if not value > 0:
                    raise NetworkError(f"{kind} {a} {b}: value {value} must be positive")
                ends = [node for node in (a, b) if node != GROUND]
                for node in ends:
                    nodes.setdefault(node)
                    row = matrix.setdefault(node, {})
                    row[node] = row.get(node, 0) + value
                if len(ends) == 2:
                    for x, y in ((a, b), (b, a)):
                        row = matrix[x]
                        row[y] = row.get(y, 0) - value

        ports = tuple(ports)
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise NetworkError(f"port {', '.join(missing)} is on no element")
        if len(set(ports)) != len(ports):
            raise NetworkError(f"a port is named twice in {', '.join(ports)}")
        return cls(tuple(nodes), ports, conductance, capacitance)

    def entry(self, row: str, column: str) -> tuple[object, object]:
        """(g, c) of the entry g + sc."""
        return (self.conductance.get(row, {}).get(column, 0),
                self.capacitance.get(row, {}).get(column, 0))

    def neighbours(self, node: str) -> set[str]:
        found = set(self.conductance.get(node, {})) | set(self.capacitance.get(node, {}))
        found.discard(node)
        return found

    def graph(self) -> nx.Graph:
        graph = nx.Graph()
        graph.add_nodes_from(self.nodes)
        for node in self.nodes:
            graph.add_edges_from((node, other) for other in self.neighbours(node))
        return graph

    def elmore_scale(self, driver: str) -> tuple[object, object]:
        """(g0, tau): the conductance at the driver and the Elmore delay of the net's whole
        capacitance behind it, the units of the scaled admittance and frequency variable."""
        if driver not in self.nodes:
            raise NetworkError(f"driver {driver} is not a node")
        g0 = self.conductance.get(driver, {}).get(driver, 0)
        if not g0 > 0:
            raise NetworkError(f"driver {driver} has no resistor")
        total = sum(self.capacitance.get(node, {}).get(node, 0) for node in self.nodes)
        if not total > 0:
            raise NetworkError("the network has no capacitance")
        return g0, total / g0

    def scaled(self, conductance, time) -> "Network":
        """Y(s) / conductance in the variable s * time: G / conductance and C / (conductance time)."""
        return Network(self.nodes, self.ports,
                       {x: {y: value / conductance for y, value in row.items()}
                        for x, row in self.conductance.items()},
                       {x: {y: value / (conductance * time) for y, value in row.items()}
                        for x, row in self.capacitance.items()})

    def converted(self, field: type) -> "Network":
        """The same network with every value in float or Fraction."""
        convert = float if field is float else Fraction
        return Network(self.nodes, self.ports,
                       {x: {y: convert(value) for y, value in row.items()} for x, row in self.conductance.items()},
                       {x: {y: convert(value) for y, value in row.items()} for x, row in self.capacitance.items()})
