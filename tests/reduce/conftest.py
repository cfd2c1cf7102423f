# Reductions shared by the reduction tests

import functools
from dataclasses import dataclass
from fractions import Fraction

from ivory_span.reduce import partition
from ivory_span.reduce.network import Network
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import Reduction, Transfer
from tests.cases.nets.shapes import Shape, three_sink_tree, thirty_node_tree

SHAPES = {"three_sink_tree": three_sink_tree, "thirty_node_tree": thirty_node_tree}


def arithmetic(mode: str) -> Arithmetic:
    if mode == "exact":
        return Arithmetic(Fraction, exact=True)
    if mode == "production":
        return Arithmetic(Fraction)
    if mode == "float":
        return Arithmetic(float)
    raise ValueError(f"mode {mode}")


@dataclass
class Reduced:
    shape: Shape
    network: Network
    arithmetic: Arithmetic
    reduction: Reduction
    components: list
    transfers: list[Transfer]


def scaled_network(shape: Shape) -> Network:
    network = shape.network()
    return network.scaled(*network.elmore_scale(shape.driver))


def run(shape: Shape, mode: str, blocks) -> Reduced:
    """Suppress block by block, keeping every component made on the way."""
    network = scaled_network(shape)
    if mode == "float":
        network = network.converted(float)
    numbers = arithmetic(mode)
    partition.check(blocks, network.nodes, network.ports)
    reduction = Reduction(network, numbers)
    made = [reduction.suppress(block) for block in partition.post_order(blocks)]
    return Reduced(shape, network, numbers, reduction, [c for c in made if c is not None],
                   reduction.transfer(shape.driver, shape.sinks))


@functools.lru_cache(maxsize=None)
def reduced(name: str, mode: str, leaf_size: int = partition.LEAF_SIZE) -> Reduced:
    """A test tree in one mode, partitioned by bisection; cached across the test files."""
    print(f"reducing {name} in {mode} mode, leaves of {leaf_size}", flush=True)
    shape = SHAPES[name]()
    graph = scaled_network(shape).graph()
    return run(shape, mode, partition.bisect(graph, graph_ports(shape), leaf_size))


def graph_ports(shape: Shape) -> list[str]:
    return [shape.driver] + shape.sinks
