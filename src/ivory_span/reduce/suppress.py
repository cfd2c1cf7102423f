# Hierarchical suppression

from dataclasses import dataclass

import numpy as np

from . import partition
from .eliminate import Scaled, SingularBlock, bareiss
from .network import Network
from .series import ORDER, Arithmetic, SeriesError


class SuppressionError(ValueError):
    pass


@dataclass
class Component:
    """Nodes suppressed so far that are connected among themselves. det(A_KK) is the factor that
    every admittance it leaves between its boundary nodes carries, and the admittance it adds
    between boundary nodes u and v is numerators[u, v] / determinant.mantissa."""

    name: str
    nodes: frozenset[str]
    boundary: tuple[str, ...]
    determinant: Scaled
    numerators: np.ndarray

    def numerator(self, row: str, column: str) -> np.ndarray:
        return self.numerators[self.boundary.index(row), self.boundary.index(column)]


@dataclass
class Transfer:
    """H(s) = numerator / denominator from the driver to one sink, the denominator's constant
    term one, in the network's own frequency variable."""

    sink: str
    numerator: np.ndarray
    denominator: np.ndarray


class Reduction:
    """A network whose blocks are suppressed one at a time, children before parents."""

    def __init__(self, network: Network, arithmetic: Arithmetic):
        self.network = network
        self.arithmetic = arithmetic
        self.order = {node: i for i, node in enumerate(network.nodes)}
        self.live = set(network.nodes)
        self.components: dict[int, Component] = {}
        self.touching: dict[str, set[int]] = {node: set() for node in network.nodes}
        self.count = 0

    def run(self, blocks) -> "Reduction":
        for block in partition.post_order(blocks):
            self.suppress(block)
        return self

    def suppress(self, block: partition.Block) -> Component | None:
        """A_BB* = A_BB - A_BI A_II^-1 A_IB for the block's inner nodes I, merged with every
        component that touches them."""
        inner = list(block.inner)
        if not inner:
            return None
        gone = [node for node in inner if node not in self.live or node in self.network.ports]
        if gone:
            raise SuppressionError(f"block {block.name}: {', '.join(gone)} is a port or already suppressed")

        # collect the components and the boundary around the inner nodes
        merged = sorted({key for node in inner for key in self.touching[node]})
        boundary = set()
        for node in inner:
            boundary |= self.network.neighbours(node) & self.live
        for key in merged:
            boundary |= set(self.components[key].boundary)
        boundary = sorted(boundary - set(inner), key=self.order.__getitem__)

        # eliminate the inner rows of the bordered matrix
        matrix, scale, divisor = self.assemble(inner + boundary, merged, corner=set(boundary))
        try:
            determinant, corner = bareiss(self.arithmetic, matrix, len(inner), scale, divisor,
                                          self.degree(merged))
            numerators = corner.mantissa * self.arithmetic.ratio(corner.scale, determinant.scale)
        except (SingularBlock, SeriesError) as error:
            raise SuppressionError(f"block {block.name} is singular at s = 0 ({error}), so one of "
                                   f"{', '.join(inner)} has no resistive path to a port") from error
        if determinant.mantissa[0] == 0:
            raise SuppressionError(f"block {block.name}: det(G) of its nodes is zero, so one of "
                                   f"{', '.join(inner)} has no resistive path to a port")

        # replace the merged components with the new one
        nodes = frozenset(inner).union(*(self.components[key].nodes for key in merged))
        component = Component(block.name, nodes, tuple(boundary), determinant, numerators)
        for key in merged:
            for node in self.components.pop(key).boundary:
                self.touching[node].discard(key)
        self.live -= set(inner)
        key = self.count
        self.count += 1
        self.components[key] = component
        for node in boundary:
            self.touching[node].add(key)
        return component

    def degree(self, merged: list[int]) -> int:
        """Bound on the degree of the assembled numerators: one power of s from the original entry
        and one from each node of the merged components."""
        return 1 + sum(len(self.components[key].nodes) for key in merged)

    def assemble(self, order: list[str], merged: list[int], corner: set[str] = frozenset()):
        """Numerators over the product of the merged components' determinants, for the entries of
        order x order: the original g + sc (left out where both nodes are in corner) and the
        merged components' admittances. Returns the matrix, its scale and that product."""
        arithmetic = self.arithmetic
        position = {node: i for i, node in enumerate(order)}
        size = len(order)

        # original entries
        matrix = arithmetic.zeros((size, size), 2)
        for node in order:
            row = position[node]
            for other in self.network.neighbours(node) | {node}:
                column = position.get(other)
                if column is None or (node in corner and other in corner):
                    continue
                g, c = self.network.entry(node, other)
                matrix[row, column, 0] = arithmetic.coefficient(g)
                matrix[row, column, 1] = arithmetic.coefficient(c)
        matrix = arithmetic.fit(matrix)
        if not merged:
            return matrix, arithmetic.scale(1), None

        # the product of the determinants, and the product without each one
        components = [self.components[key] for key in merged]
        product = arithmetic.one()
        scale = arithmetic.scale(1)
        for component in components:
            product = arithmetic.mul(product, component.determinant.mantissa)
            scale = scale * component.determinant.scale
        terms = []
        for i, component in enumerate(components):
            others = arithmetic.one()
            for j, other in enumerate(components):
                if j != i:
                    others = arithmetic.mul(others, other.determinant.mantissa)
            terms.append(arithmetic.mul(component.numerators, others))

        # merged admittances over the common product
        matrix = arithmetic.mul(matrix, product)
        length = max([matrix.shape[-1]] + [term.shape[-1] for term in terms])
        matrix = arithmetic.pad(matrix, length)
        for component, term in zip(components, terms):
            # a boundary node outside order is a port held at ground, so its row and column go
            kept = [i for i, node in enumerate(component.boundary) if node in position]
            index = [position[component.boundary[i]] for i in kept]
            matrix[np.ix_(index, index)] += arithmetic.pad(term[np.ix_(kept, kept)], length)
        return arithmetic.fit(matrix), scale, Scaled(product, scale)

    def admittance(self, row: str, column: str) -> tuple[np.ndarray, np.ndarray]:
        """Y(row, column) of the nodes left, as numerator / denominator over the product of the
        determinants of the components that touch both nodes."""
        for node in (row, column):
            if node not in self.live:
                raise SuppressionError(f"{node} is suppressed or not a node")
        arithmetic = self.arithmetic
        g, c = self.network.entry(row, column)
        numerator = arithmetic.array([g, c])
        denominator = arithmetic.one()
        for key in sorted(self.touching[row] & self.touching[column]):
            component = self.components[key]
            factor = component.determinant.mantissa
            numerator = arithmetic.add(arithmetic.mul(numerator, factor),
                                       arithmetic.mul(component.numerator(row, column), denominator))
            denominator = arithmetic.mul(denominator, factor)
        return numerator, denominator

    def transfer(self, driver: str, sinks: list[str]) -> list[Transfer]:
        """H(s) from the driver to each sink, with the driver's voltage forced, the sinks open and
        any other port held at ground."""
        ports = set(self.network.ports)
        unknown = [node for node in [driver] + list(sinks) if node not in ports]
        if unknown:
            raise SuppressionError(f"{', '.join(unknown)} is not a port")
        if driver in sinks or len(set(sinks)) != len(sinks) or not sinks:
            raise SuppressionError(f"driver {driver} and sinks {', '.join(sinks)}: each named once, "
                                   f"at least one sink")
        left = sorted(self.live - ports)
        if left:
            raise SuppressionError(f"{', '.join(left)} is not suppressed yet")

        result = []
        for sink in sinks:
            # suppress the other sinks into a 2x2 bordered minor over the sink and the driver
            others = [node for node in sinks if node != sink]
            order = others + [sink, driver]
            merged = sorted({key for node in order for key in self.touching[node]})
            matrix, scale, divisor = self.assemble(order, merged)
            try:
                _, corner = bareiss(self.arithmetic, matrix, len(others), scale, divisor, self.degree(merged))
            except (SingularBlock, SeriesError) as error:
                raise SuppressionError(f"sinks {', '.join(others)} are singular at s = 0 ({error})") from error
            denominator = corner.mantissa[0, 0]
            numerator = -corner.mantissa[0, 1]
            constant = denominator[0]
            if constant == 0:
                raise SuppressionError(f"sink {sink}: H(s) has a pole at s = 0")
            result.append(Transfer(sink, self.arithmetic.fit(numerator / constant),
                                   self.arithmetic.fit(denominator / constant)))
        return result


def reduce(network: Network, arithmetic: Arithmetic, blocks=None) -> Reduction:
    """Suppress every node that is not a port, by the given partition or else by one made by
    Kernighan-Lin bisection."""
    if blocks is None:
        blocks = partition.bisect(network.graph(), network.ports)
    partition.check(blocks, network.nodes, network.ports)
    return Reduction(network, arithmetic).run(blocks)


def moments(arithmetic: Arithmetic, transfer: Transfer, count: int = ORDER) -> np.ndarray:
    """The first count coefficients of H(s) about s = 0."""
    return arithmetic.expand(transfer.numerator, transfer.denominator, count)
