# Partition tree checks and bisection


import networkx
import pytest

from ivory_span.reduce import partition
from ivory_span.reduce.partition import Block, PartitionError

NODES = ["in", "out", "n1", "n2", "n3", "n4"]
PORTS = ["in", "out"]


def tree(*leaves: Block, inner: tuple[str, ...] = ("n4",)) -> list[Block]:
    return [Block("b", inner, leaves)]


def valid() -> list[Block]:
    return tree(Block("b.0", ("n1", "n2")), Block("b.1", ("n3",)))


def path(count: int) -> networkx.Graph:
    graph = networkx.Graph()
    graph.add_edges_from((f"n{i}", f"n{i + 1}") for i in range(count - 1))
    return graph


def grid(size: int) -> networkx.Graph:
    return networkx.relabel_nodes(networkx.grid_2d_graph(size, size), lambda point: f"n{point[0]}_{point[1]}")


def reordered(graph: networkx.Graph) -> networkx.Graph:
    other = networkx.Graph()
    other.add_nodes_from(reversed(list(graph.nodes)))
    other.add_edges_from((v, u) for u, v in reversed(list(graph.edges)))
    return other


def lineage(blocks: list[Block]) -> dict[str, set[str]]:
    """Every block's name with the names of itself and its ancestors."""
    found = {}
    stack = [(block, set()) for block in blocks]
    while stack:
        block, above = stack.pop()
        found[block.name] = above | {block.name}
        stack.extend((child, found[block.name]) for child in block.children)
    return found


def assert_nested_dissection(graph: networkx.Graph, ports: list[str], blocks: list[Block], leaf_size: int) -> None:
    partition.check(blocks, graph.nodes, ports)
    order = partition.post_order(blocks)
    inner = [node for block in order for node in block.inner]
    assert sorted(inner) == sorted(set(graph) - set(ports))
    assert not set(inner) & set(ports)
    assert all(len(block.inner) <= leaf_size for block in order if not block.children)

    # Check no edge joins two sibling subtrees
    owner = {node: block.name for block in order for node in block.inner}
    chain = lineage(blocks)
    for u, v in graph.edges:
        if u in owner and v in owner:
            assert owner[u] in chain[owner[v]] or owner[v] in chain[owner[u]], (u, v)


# check

def test_a_valid_tree_passes():
    partition.check(valid(), NODES, PORTS)


def test_a_block_with_children_but_no_own_nodes_passes():
    partition.check(tree(Block("b.0", ("n1", "n2", "n4")), Block("b.1", ("n3",)), inner=()), NODES, PORTS)


def test_a_node_listed_twice_names_it_and_both_blocks():
    blocks = tree(Block("b.0", ("n1", "n2")), Block("b.1", ("n3", "n1")))
    with pytest.raises(PartitionError, match=r"node n1 is inner in both block b\.0 and block b\.1"):
        partition.check(blocks, NODES, PORTS)


def test_a_port_listed_as_inner_names_it_and_the_block():
    blocks = tree(Block("b.0", ("n1", "n2")), Block("b.1", ("n3", "out")))
    with pytest.raises(PartitionError, match=r"port out is listed as an inner node of block b\.1"):
        partition.check(blocks, NODES, PORTS)


def test_an_inner_node_missing_from_the_network_names_it_and_the_block():
    blocks = tree(Block("b.0", ("n1", "n2")), Block("b.1", ("n3", "n9")))
    with pytest.raises(PartitionError, match=r"node n9 of block b\.1 is not in the network"):
        partition.check(blocks, NODES, PORTS)


def test_a_node_in_no_block_is_named():
    blocks = tree(Block("b.0", ("n1",)), Block("b.1", ("n3",)))
    with pytest.raises(PartitionError, match=r"node n2 is inner in no block"):
        partition.check(blocks, NODES, PORTS)


def test_a_block_name_used_twice_is_named():
    blocks = tree(Block("b.0", ("n1", "n2")), Block("b.0", ("n3",)))
    with pytest.raises(PartitionError, match=r"block name b\.0 is used twice"):
        partition.check(blocks, NODES, PORTS)


def test_a_port_missing_from_the_network_is_named():
    with pytest.raises(PartitionError, match=r"port vdd is not a node of the network"):
        partition.check(valid(), NODES, PORTS + ["vdd"])


def test_an_empty_block_is_named():
    blocks = tree(Block("b.0", ("n1", "n2")), Block("b.1", ("n3",)), Block("b.2", ()))
    with pytest.raises(PartitionError, match=r"block b\.2 has neither inner nodes nor children"):
        partition.check(blocks, NODES, PORTS)


def test_inner_nodes_given_as_a_string_fail():
    blocks = tree(Block("b.0", ("n1", "n2")), Block("b.1", "n3"))
    with pytest.raises(PartitionError, match=r"block b\.1 does not list its inner nodes"):
        partition.check(blocks, NODES, PORTS)


def test_a_child_that_is_not_a_block_fails():
    blocks = tree(Block("b.0", ("n1", "n2")), ("b.1", ("n3",)))
    with pytest.raises(PartitionError, match=r"is not a block"):
        partition.check(blocks, NODES, PORTS)


def test_a_missing_partition_fails():
    with pytest.raises(PartitionError, match=r"list of root blocks"):
        partition.check(None, NODES, PORTS)


def test_a_single_port_name_given_as_the_port_list_fails():
    with pytest.raises(PartitionError, match=r"the port list"):
        partition.check(valid(), NODES, "in")


# post_order

def test_post_order_puts_children_before_their_parent():
    blocks = [
        Block("b", ("n1",), (Block("b.0", ("n2",), (Block("b.0.0", ("n3",)),)), Block("b.1", ("n4",)))),
        Block("c", ("n5",)),
    ]
    assert [block.name for block in partition.post_order(blocks)] == ["b.0.0", "b.0", "b.1", "b", "c"]


# bisect

def test_a_path_of_30_nodes_is_dissected():
    graph = path(30)
    blocks = partition.bisect(graph, ["n0", "n29"])
    assert [block.name for block in blocks] == ["b"] and blocks[0].children
    assert_nested_dissection(graph, ["n0", "n29"], blocks, 12)


def test_a_16_by_16_grid_is_dissected():
    graph = grid(16)
    ports = ["n0_0", "n15_15"]
    blocks = partition.bisect(graph, ports)
    assert_nested_dissection(graph, ports, blocks, 12)


@pytest.mark.parametrize("graph", [path(30), grid(16)], ids=["path", "grid"])
def test_bisection_repeats_and_ignores_node_order(graph):
    ports = sorted(graph)[:2]
    first = partition.bisect(graph, ports)
    assert partition.bisect(graph, ports) == first
    assert partition.bisect(reordered(graph), ports) == first


def test_exactly_a_leaf_of_nodes_stays_one_leaf():
    assert partition.bisect(path(12), []) == [Block("b", tuple(sorted(path(12))))]


def test_one_node_past_a_leaf_is_split():
    graph = path(13)
    blocks = partition.bisect(graph, [])
    assert blocks[0].children
    assert_nested_dissection(graph, [], blocks, 12)


def test_a_leaf_size_of_1_gives_single_node_leaves():
    graph = path(30)
    blocks = partition.bisect(graph, ["n0"], leaf_size=1)
    assert_nested_dissection(graph, ["n0"], blocks, 1)


def test_a_leaf_size_of_0_fails():
    with pytest.raises(PartitionError, match=r"leaf size"):
        partition.bisect(path(30), [], leaf_size=0)


def test_a_graph_of_ports_only_gives_no_blocks():
    assert partition.bisect(path(2), ["n0", "n1"]) == []


def test_a_disconnected_graph_gives_one_root_per_part():
    graph = path(20)
    graph.add_edges_from((f"m{i}", f"m{i + 1}") for i in range(4))
    blocks = partition.bisect(graph, [])
    assert [block.name for block in blocks] == ["b0", "b1"]
    assert_nested_dissection(graph, [], blocks, 12)


def test_a_port_missing_from_the_graph_fails():
    with pytest.raises(PartitionError, match=r"port vdd is not a node"):
        partition.bisect(path(30), ["n0", "vdd"])


def test_a_missing_graph_fails():
    with pytest.raises(PartitionError, match=r"networkx graph"):
        partition.bisect(None, [])


@pytest.mark.parametrize("first, second", [({"hub"}, {"a", "b", "c"}), ({"a", "b", "c"}, {"hub"})])
def test_the_separator_is_the_smaller_side_in_either_order(first, second):
    star = networkx.star_graph(["hub", "a", "b", "c"])
    assert partition.separator(star, first, second) == {"hub"}


def test_a_64_by_64_grid_is_dissected():
    graph = grid(64)
    ports = ["n0_0", "n63_63"]
    blocks = partition.bisect(graph, ports)
    assert_nested_dissection(graph, ports, blocks, 12)
