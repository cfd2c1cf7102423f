# Partition tree of the reduction

from collections.abc import Iterable, Sequence
from dataclasses import dataclass

import networkx
from networkx.algorithms.community import kernighan_lin_bisection

LEAF_SIZE = 12
SEED = 1

ROOT = "b"


class PartitionError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    inner: tuple[str, ...]
    children: tuple["Block", ...] = ()


def node_names(values: Iterable[str], what: str) -> set[str]:
    if isinstance(values, str) or values is None:
        raise PartitionError(f"{what} must be a collection of node names, not {values!r}")
    found = set(values)
    for value in found:
        if not isinstance(value, str) or not value:
            raise PartitionError(f"{what} holds {value!r}, which is not a node name")
    return found


def post_order(blocks: Sequence[Block]) -> list[Block]:
    """Every block of the forest, children before their parent, siblings and roots in the order given."""
    order = []
    stack = [(block, False) for block in reversed(blocks)]
    while stack:
        block, expanded = stack.pop()
        if expanded:
            order.append(block)
            continue
        stack.append((block, True))
        stack.extend((child, False) for child in reversed(block.children))
    return order


def well_formed(block: object) -> None:
    if not isinstance(block, Block):
        raise PartitionError(f"{block!r} is not a block")
    if not isinstance(block.name, str) or not block.name:
        raise PartitionError(f"block {block.name!r} has no usable name")
    if not isinstance(block.inner, tuple) or not all(isinstance(node, str) and node for node in block.inner):
        raise PartitionError(f"block {block.name} does not list its inner nodes as a tuple of node names")
    if not isinstance(block.children, tuple):
        raise PartitionError(f"block {block.name} does not list its children as a tuple of blocks")


def check(blocks: Sequence[Block], nodes: Iterable[str], ports: Iterable[str]) -> None:
    """Raises PartitionError naming the first offender unless the blocks are well
    formed and every non-port node of the network is inner in exactly one block."""
    if isinstance(blocks, (str, Block)) or blocks is None:
        raise PartitionError(f"the partition must be a list of root blocks, not {blocks!r}")
    nodes = node_names(nodes, "the network's node list")
    ports = node_names(ports, "the port list")

    # Check the ports
    unknown = sorted(ports - nodes)
    if unknown:
        raise PartitionError(f"port {unknown[0]} is not a node of the network")

    # Walk the blocks parents first
    owner = {}
    seen = set()
    stack = list(reversed(blocks))
    while stack:
        block = stack.pop()
        well_formed(block)
        if block.name in seen:
            raise PartitionError(f"block name {block.name} is used twice")
        seen.add(block.name)
        if not block.inner and not block.children:
            raise PartitionError(f"block {block.name} has neither inner nodes nor children")
        for node in block.inner:
            if node in ports:
                raise PartitionError(f"port {node} is listed as an inner node of block {block.name}")
            if node not in nodes:
                raise PartitionError(f"node {node} of block {block.name} is not in the network")
            if node in owner:
                raise PartitionError(f"node {node} is inner in both block {owner[node]} and block {block.name}")
            owner[node] = block.name
        stack.extend(reversed(block.children))

    # Find nodes in no block
    missing = sorted(nodes - ports - owner.keys())
    if missing:
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        raise PartitionError(f"node {missing[0]}{more} is inner in no block")


def ordered(graph: networkx.Graph, nodes: set[str]) -> networkx.Graph:
    """The graph induced on nodes, built in sorted order. Kernighan-Lin seeds its
    split from the order of the graph's nodes and adjacency, so a graph copied as
    is would split differently when the same network is read in another order."""
    induced = networkx.Graph()
    induced.add_nodes_from(sorted(nodes))
    edges = set()
    for u in nodes:
        for v in graph.adj[u]:
            if v in nodes and u != v:
                edges.add((min(u, v), max(u, v)))
    induced.add_edges_from(sorted(edges))
    return induced


def components(graph: networkx.Graph, nodes: set[str]) -> list[set[str]]:
    parts = networkx.connected_components(ordered(graph, nodes))
    return sorted(parts, key=min)


def separator(graph: networkx.Graph, first: set[str], second: set[str]) -> set[str]:
    """The endpoints on one side of the edges that cross the cut, the smaller side's set."""
    ends_first, ends_second = set(), set()
    for u in first:
        for v in graph.adj[u]:
            if v in second:
                ends_first.add(u)
                ends_second.add(v)
    if len(ends_second) < len(ends_first):
        return ends_second
    return ends_first


def dissect(graph: networkx.Graph, name: str, nodes: set[str], leaf_size: int, seed: int) -> Block:
    if len(nodes) <= leaf_size:
        return Block(name, tuple(sorted(nodes)))

    # Split and take the separator
    induced = ordered(graph, nodes)
    # Edge weights are left out because the separator is counted in nodes, and
    # conductances spread over decades would pull the cut toward weak edges
    # however many nodes sit on them.
    first, second = kernighan_lin_bisection(induced, weight=None, seed=seed)
    own = separator(induced, first, second)

    # Recurse into the remainders' components
    parts = components(induced, first - own) + components(induced, second - own)
    children = tuple(dissect(induced, f"{name}.{i}", part, leaf_size, seed) for i, part in enumerate(parts))
    return Block(name, tuple(sorted(own)), children)


def bisect(graph: networkx.Graph, ports: Iterable[str], leaf_size: int = LEAF_SIZE, seed: int = SEED) -> list[Block]:
    """A nested-dissection forest over the non-port nodes of graph, one root for
    each connected group of them. Inner nodes of two sibling subtrees are never
    adjacent, because every cut edge has one end in the parent's own nodes."""
    if not isinstance(graph, networkx.Graph):
        raise PartitionError(f"the network must be a networkx graph, not {type(graph).__name__}")
    if isinstance(leaf_size, bool) or not isinstance(leaf_size, int) or leaf_size < 1:
        raise PartitionError(f"leaf size must be a whole number of at least 1, not {leaf_size!r}")
    nodes = node_names(graph.nodes, "the network's node list")
    ports = node_names(ports, "the port list")
    unknown = sorted(ports - nodes)
    if unknown:
        raise PartitionError(f"port {unknown[0]} is not a node of the network")

    # Make one root per component
    inner = nodes - ports
    parts = components(graph, inner)
    if len(parts) == 1:
        blocks = [dissect(graph, ROOT, parts[0], leaf_size, seed)]
    else:
        blocks = [dissect(graph, f"{ROOT}{i}", part, leaf_size, seed) for i, part in enumerate(parts)]

    check(blocks, nodes, ports)
    return blocks
