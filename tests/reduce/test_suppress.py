# Hierarchical suppression against direct Schur complements

import json
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest
import sympy

from ivory_span.reduce import partition
from ivory_span.reduce.eliminate import bareiss, determinant
from ivory_span.reduce.network import GROUND, Network, NetworkError
from ivory_span.reduce.partition import Block, PartitionError
from ivory_span.reduce.series import ORDER, Arithmetic, degree, log10
from ivory_span.reduce.suppress import Reduction, SuppressionError, moments, reduce
from tests.cases.nets.shapes import mesh, three_sink_tree

from .conftest import graph_ports, reduced, run, scaled_network

CASES = Path(__file__).resolve().parents[1] / "cases" / "nets"
S = sympy.Symbol("s")

# Float against Fraction, relative to the larger magnitude of the two
FLOAT_BOUND = 1e-9


def relative_error(values, reference) -> float:
    """Worst relative difference of values from reference, entry by entry; a zero reference
    entry must be matched by zero."""
    worst = 0.0
    for value, exact in zip(np.ravel(values), np.ravel(reference)):
        exact = Fraction(exact)
        if exact == 0:
            if value != 0:
                return math.inf
            continue
        worst = max(worst, abs(float((Fraction(value) - exact) / exact)))
    return worst


def small_network() -> Network:
    """Two ports and seven inner nodes: a ladder with a side branch and one coupling capacitor."""
    resistors = [("p", "n1", 3), ("n1", "n2", 5), ("n2", "n3", 2), ("n3", "q", 7), ("n2", "n4", 4),
                 ("n4", "n5", 6), ("n5", "n6", 1), ("n6", "n7", 9), ("n7", "q", 8)]
    capacitors = [("n1", GROUND, 2), ("n2", GROUND, 1), ("n3", GROUND, 3), ("n4", GROUND, 5),
                  ("n5", GROUND, 4), ("n6", GROUND, 2), ("n7", GROUND, 6), ("q", GROUND, 1),
                  ("n3", "n6", 3)]
    return Network.from_elements([(a, b, Fraction(1, r)) for a, b, r in resistors],
                                 [(a, b, Fraction(c)) for a, b, c in capacitors], ["p", "q"])


def symbolic(network: Network) -> tuple[sympy.Matrix, dict[str, int]]:
    index = {node: i for i, node in enumerate(network.nodes)}
    matrix = sympy.zeros(len(index), len(index))
    for node in network.nodes:
        for other in network.neighbours(node) | {node}:
            g, c = network.entry(node, other)
            matrix[index[node], index[other]] = sympy.Rational(g) + S * sympy.Rational(c)
    return matrix, index


def polynomial(coefficients) -> sympy.Expr:
    return sum(sympy.Rational(Fraction(value)) * S ** k for k, value in enumerate(coefficients))


def schur(network: Network) -> sympy.Matrix:
    matrix, index = symbolic(network)
    inner = [index[node] for node in network.nodes if node not in network.ports]
    ports = [index[node] for node in network.ports]
    a_ii = matrix.extract(inner, inner)
    return (matrix.extract(ports, ports)
            - matrix.extract(ports, inner) * a_ii.adjugate() * matrix.extract(inner, ports) / a_ii.det())


def assert_same_rational(first, second):
    """n1 / d1 == n2 / d2, by cross multiplication."""
    (n1, d1), (n2, d2) = first, second
    assert sympy.expand(polynomial(n1) * polynomial(d2) - polynomial(n2) * polynomial(d1)) == 0


def sixteen(coefficients: np.ndarray) -> np.ndarray:
    """The first sixteen coefficients, zeros past the degree."""
    return Arithmetic(Fraction).fit(coefficients)


def chain(network: Network) -> list[Block]:
    """One block a node, each the parent of the one before: node-by-node reduction."""
    block = None
    for node in network.nodes:
        if node not in network.ports:
            block = Block(f"node_{node}", (node,), (block,) if block else ())
    return [block]


# Schur complement

@pytest.mark.parametrize("leaf_size", [1, 2, 3, 7])
def test_suppressing_a_subcircuit_gives_the_schur_complement(leaf_size):
    network = small_network()
    expected = schur(network)
    blocks = partition.bisect(network.graph(), network.ports, leaf_size)
    print(f"leaves of {leaf_size}: {len(partition.post_order(blocks))} blocks", flush=True)
    reduction = reduce(network, Arithmetic(Fraction, exact=True), blocks)
    for i, row in enumerate(network.ports):
        for j, column in enumerate(network.ports):
            numerator, denominator = reduction.admittance(row, column)
            assert sympy.cancel(polynomial(numerator) / polynomial(denominator) - expected[i, j]) == 0


def test_the_order_of_reduction_does_not_change_the_result():
    shape = three_sink_tree()
    network = scaled_network(shape)
    ways = {"node by node": chain(network)}
    for leaf_size in (3, 12):
        ways[f"leaves of {leaf_size}"] = partition.bisect(network.graph(), graph_ports(shape), leaf_size)

    results = {}
    for name, blocks in ways.items():
        print(f"reducing the three-sink tree {name}", flush=True)
        results[name] = run(shape, "exact", blocks)
    first = results["node by node"]
    for name, result in results.items():
        for row in network.ports:
            for column in network.ports:
                assert_same_rational(result.reduction.admittance(row, column),
                                     first.reduction.admittance(row, column))
        for transfer, reference in zip(result.transfers, first.transfers):
            assert list(transfer.numerator) == list(reference.numerator), name
            assert list(transfer.denominator) == list(reference.denominator), name


# De-cancellation

def determinant_at(network: Network, nodes: list[str], point: Fraction) -> Fraction:
    """det(G + sC) of the nodes at one point, by plain Gaussian elimination on Fractions."""
    rows = [[Fraction(network.entry(a, b)[0]) + point * Fraction(network.entry(a, b)[1]) for b in nodes]
            for a in nodes]
    result = Fraction(1)
    for k in range(len(rows)):
        pivot = next(i for i in range(k, len(rows)) if rows[i][k] != 0)
        if pivot != k:
            rows[k], rows[pivot] = rows[pivot], rows[k]
            result = -result
        result *= rows[k][k]
        for i in range(k + 1, len(rows)):
            factor = rows[i][k] / rows[k][k]
            if factor:
                for j in range(k, len(rows)):
                    rows[i][j] -= factor * rows[k][j]
    return result


def test_every_admittance_has_its_order_after_decancellation():
    result = reduced("three_sink_tree", "exact", 3)
    original = result.network
    assert len(result.components) > 5
    for component in result.components:
        nodes = sorted(component.nodes, key=original.nodes.index)
        print(f"component {component.name}: {len(nodes)} nodes", flush=True)
        assert degree(component.determinant.mantissa) == len(nodes)
        assert all(degree(entry) <= len(nodes) + 1 for row in component.numerators for entry in row)

        # the factor is det(A_KK) of the original matrix and nothing more: equal at degree + 1 points
        value = component.determinant.value()
        for point in range(1, len(nodes) + 2):
            point = Fraction(point, 3)
            assert sum(c * point ** k for k, c in enumerate(value)) == determinant_at(original, nodes, point)


def test_decancellation_removes_the_product_of_the_child_determinants():
    """Without the divisor, the parent's determinant keeps det(A_I)^(m-1) of its children."""
    shape = three_sink_tree()
    network = scaled_network(shape)
    blocks = partition.bisect(network.graph(), graph_ports(shape), 12)
    numbers = Arithmetic(Fraction, exact=True)
    reduction = Reduction(network, numbers)
    order = partition.post_order(blocks)
    for block in order[:-1]:
        reduction.suppress(block)

    # assemble the root block as the suppression does
    root = order[-1]
    inner = list(root.inner)
    merged = sorted({key for node in inner for key in reduction.touching[node]})
    assert len(merged) >= 2 and len(inner) >= 2
    boundary = sorted({node for key in merged for node in reduction.components[key].boundary} - set(inner)
                      | {n for node in inner for n in network.neighbours(node)} - set(inner),
                      key=network.nodes.index)
    matrix, scale, divisor = reduction.assemble(inner + boundary, merged, set(boundary))
    kept, _ = bareiss(numbers, matrix, len(inner), scale, divisor)
    plain, _ = bareiss(numbers, matrix, len(inner), scale)
    factor = divisor.value()
    extra = numbers.one()
    for _ in range(len(inner) - 1):
        extra = numbers.mul(extra, factor)
    assert list(plain.value()) == list(numbers.mul(kept.value(), extra))
    assert degree(kept.mantissa) == len(inner) + sum(len(reduction.components[key].nodes) for key in merged)


# Exact, production and float

@pytest.mark.parametrize("name", ["three_sink_tree", "thirty_node_tree"])
def test_exact_and_production_agree_in_sixteen_coefficients(name):
    exact = reduced(name, "exact")
    production = reduced(name, "production")
    assert len(exact.components) == len(production.components) >= 3
    for a, b in zip(exact.components, production.components):
        assert a.boundary == b.boundary
        assert list(sixteen(a.determinant.value())) == list(b.determinant.value())
        assert np.all(sixteen(a.numerators * a.determinant.scale) == b.numerators * b.determinant.scale)
    for a, b in zip(exact.transfers, production.transfers):
        assert list(sixteen(a.numerator)) == list(b.numerator)
        assert list(sixteen(a.denominator)) == list(b.denominator)
        assert list(moments(exact.arithmetic, a)) == list(moments(production.arithmetic, b))


def float_errors(name: str) -> dict[str, float]:
    fraction = reduced(name, "production")
    floating = reduced(name, "float")
    errors = {"determinant": 0.0, "numerator": 0.0, "scale": 0.0, "entry moments": 0.0, "transfer moments": 0.0}
    for a, b in zip(fraction.components, floating.components):
        errors["determinant"] = max(errors["determinant"],
                                    relative_error(b.determinant.mantissa, a.determinant.mantissa))
        errors["numerator"] = max(errors["numerator"], relative_error(b.numerators, a.numerators))
        errors["scale"] = max(errors["scale"],
                              abs(log10(b.determinant.scale) / log10(a.determinant.scale) - 1))
        for i in range(len(a.boundary)):
            for j in range(len(a.boundary)):
                exact = fraction.arithmetic.expand(a.numerators[i, j], a.determinant.mantissa)
                if np.any(exact != 0):
                    errors["entry moments"] = max(errors["entry moments"], relative_error(
                        floating.arithmetic.expand(b.numerators[i, j], b.determinant.mantissa), exact))
    for a, b in zip(fraction.transfers, floating.transfers):
        errors["transfer moments"] = max(errors["transfer moments"], relative_error(
            moments(floating.arithmetic, b), moments(fraction.arithmetic, a)))
    print(f"{name}: float against Fraction " + ", ".join(f"{k} {v:.2e}" for k, v in errors.items()), flush=True)
    return errors


@pytest.mark.parametrize("name", ["three_sink_tree", "thirty_node_tree"])
def test_float_moments_agree_with_fraction(name):
    errors = float_errors(name)
    assert errors["scale"] < FLOAT_BOUND
    assert errors["entry moments"] < FLOAT_BOUND
    assert errors["transfer moments"] < FLOAT_BOUND


# Listed miss: ascending series division in float64 loses the high powers of every polynomial it
# makes, because the reciprocal of a pivot grows like the slowest time constant to the power n while
# the true coefficients fall. The moments of every entry stay within 1e-9 (the test above).
@pytest.mark.xfail(strict=True, reason="float64 coefficients differ from Fraction from about s^8 upward: "
                   "determinants by up to 1.2e-3 relative (three-sink tree) and 5.4e-4 (30-node tree) at "
                   "s^15, and numerators get small nonzero powers where Fraction has exact zeros")
@pytest.mark.parametrize("name", ["three_sink_tree", "thirty_node_tree"])
def test_float_coefficients_agree_with_fraction(name):
    errors = float_errors(name)
    assert errors["determinant"] < FLOAT_BOUND
    assert errors["numerator"] < FLOAT_BOUND


def test_the_float_bound_is_just_past_its_limit():
    reference = [Fraction(3), Fraction(-7, 2), Fraction(0)]
    assert relative_error([3 * (1 + 0.9e-9), -3.5, 0.0], reference) < FLOAT_BOUND
    assert relative_error([3.0, -3.5 * (1 + 1.1e-9), 0.0], reference) > FLOAT_BOUND
    assert relative_error([3.0, -3.5, 1e-300], reference) > FLOAT_BOUND


# Meshes past the range of float64

MESHES = [(1, "mesh_32x32_1"), (Fraction(1, 10), "mesh_32x32_0.1")]


@pytest.mark.parametrize("ratio, name", MESHES)
def test_mesh_moments_are_finite_and_match_fraction(ratio, name):
    record = json.loads((CASES / f"{name}_moments.json").read_text())
    shape = mesh(32, 32, ratio)
    network = scaled_network(shape).converted(float)
    numbers = Arithmetic(float)
    reduction = reduce(network, numbers)
    top = max(log10(c.determinant.scale) for c in reduction.components.values())
    print(f"{name}: log10 det(G) {top:.1f}, {numbers.multiplications} coefficient products", flush=True)
    assert abs(top) > 308
    for transfer in reduction.transfer(shape.driver, shape.sinks):
        values = moments(numbers, transfer)
        assert np.all(np.isfinite(values))
        reference = [Fraction(value) for value in record["moments"][transfer.sink]]
        assert relative_error(values, reference) < FLOAT_BOUND


# A single section by hand

def test_one_rc_section_is_one_pole_by_hand():
    network = Network.from_elements([("in", "out", Fraction(1, 200))], [("out", GROUND, Fraction(3, 10**14))],
                                    ["in", "out"])
    g0, tau = network.elmore_scale("in")
    assert tau == 200 * Fraction(3, 10**14)
    reduction = reduce(network.scaled(g0, tau), Arithmetic(Fraction, exact=True))
    (transfer,) = reduction.transfer("in", ["out"])
    assert list(transfer.numerator) == [1]
    assert list(transfer.denominator) == [1, 1]


def test_dc_gain_is_one_at_every_sink():
    for mode in ("exact", "production", "float"):
        for transfer in reduced("three_sink_tree", mode).transfers:
            assert moments(reduced("three_sink_tree", mode).arithmetic, transfer, 1)[0] == pytest.approx(1, rel=1e-14)


# Bad input

def test_a_node_without_a_resistor_is_a_singular_block():
    network = Network.from_elements([("in", "a", 1), ("a", "out", 1)],
                                    [("a", GROUND, 1), ("b", GROUND, 1), ("a", "b", 1)], ["in", "out"])
    for numbers in (Arithmetic(Fraction, exact=True), Arithmetic(Fraction), Arithmetic(float)):
        with pytest.raises(SuppressionError, match=r"\bb\b.*no resistive path|no resistive path"):
            reduce(network, numbers, [Block("leaf", ("a", "b"))])


def test_a_partition_naming_an_unknown_node_fails():
    network = small_network()
    inner = tuple(node for node in network.nodes if node not in network.ports)
    with pytest.raises(PartitionError, match="n99"):
        reduce(network, Arithmetic(float), [Block("leaf", inner + ("n99",))])


def test_a_block_holding_a_port_fails():
    network = small_network()
    inner = tuple(node for node in network.nodes if node not in network.ports)
    with pytest.raises(PartitionError, match=r"\bq\b"):
        reduce(network, Arithmetic(float), [Block("leaf", inner + ("q",))])


def test_transfer_needs_ports_and_a_finished_reduction():
    network = small_network()
    reduction = reduce(network, Arithmetic(Fraction))
    with pytest.raises(SuppressionError, match="n3"):
        reduction.transfer("p", ["n3"])
    with pytest.raises(SuppressionError, match="each named once"):
        reduction.transfer("p", ["p"])
    with pytest.raises(SuppressionError, match="at least one sink"):
        reduction.transfer("p", [])
    partial = Reduction(network, Arithmetic(Fraction))
    with pytest.raises(SuppressionError, match="not suppressed yet"):
        partial.transfer("p", ["q"])


def test_garbled_elements_fail():
    with pytest.raises(NetworkError, match="itself"):
        Network.from_elements([("a", "a", 1)], [], [])
    with pytest.raises(NetworkError, match="positive"):
        Network.from_elements([("a", "b", 0)], [], [])
    with pytest.raises(NetworkError, match="positive"):
        Network.from_elements([("a", "b", 1)], [("b", GROUND, -1)], [])
    with pytest.raises(NetworkError, match="port c"):
        Network.from_elements([("a", "b", 1)], [], ["c"])
    with pytest.raises(NetworkError, match="no resistor"):
        Network.from_elements([("a", "b", 1)], [("c", GROUND, 1)], ["c"]).elmore_scale("c")


def test_a_port_left_out_of_the_sinks_is_held_at_ground():
    shape = three_sink_tree()
    network = shape.network()
    arithmetic = Arithmetic(Fraction)
    (found,) = reduce(network, arithmetic).transfer(shape.driver, ["a6"])

    # the same tree with b9 and c14 tied to ground
    grounded = {"b9", "c14"}
    resistors = [(a, GROUND if b in grounded else b, 1 / ohms) for a, b, ohms in shape.segments]
    capacitors = [(node, GROUND, farads) for node, farads in shape.capacitors if node not in grounded]
    tied = Network.from_elements(resistors, capacitors, [shape.driver, "a6"])
    (expected,) = reduce(tied, arithmetic).transfer(shape.driver, ["a6"])
    assert list(moments(arithmetic, found)) == list(moments(arithmetic, expected))
