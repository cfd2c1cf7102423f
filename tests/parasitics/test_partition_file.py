# Partition file reader

import pytest

from ivory_span.parasitics import partition
from ivory_span.parasitics.partition import PartitionFileError
from ivory_span.reduce.partition import Block

EXAMPLE = """# Partition of three_sink_tree.spef
net tree
block tree nodes tree:1 tree:2 tree:3 tree:4 tree:5
block tree.a parent tree nodes tree:11 tree:12 tree:13
block tree.b parent tree nodes tree:14 tree:15   # second branch
block tree.b.0 parent tree.b nodes tree:16

net bus[1]
block bus1 nodes bus[1]:1
"""


def write(tmp_path, text: str, name: str = "small.part"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_one_tree_a_net(tmp_path):
    found = partition.read(write(tmp_path, EXAMPLE))
    print(f"roots {', '.join(f'{net}: {block.name}' for net, block in found.items())}")
    assert list(found) == ["tree", "bus[1]"]
    assert found["tree"] == Block("tree", ("tree:1", "tree:2", "tree:3", "tree:4", "tree:5"), (
        Block("tree.a", ("tree:11", "tree:12", "tree:13")),
        Block("tree.b", ("tree:14", "tree:15"), (Block("tree.b.0", ("tree:16",)),))))
    assert found["bus[1]"] == Block("bus1", ("bus[1]:1",))


def test_a_root_may_list_no_nodes_of_its_own(tmp_path):
    found = partition.read(write(tmp_path, "net n\nblock n nodes\nblock n.0 parent n nodes n:1\n"))
    print(f"root {found['n']}")
    assert found["n"] == Block("n", (), (Block("n.0", ("n:1",)),))


# Each error case edits the example: (old text, new text, message, text on the line named)
ERRORS = {
    "unknown_line": ("net bus[1]", "nets bus[1]", r"unknown line 'nets bus\[1\]', expected 'net' or 'block'", "nets"),
    "net_field_count": ("net bus[1]", "net bus[1] bus[2]", r"a net line is 'net NAME', not 'net bus\[1\] bus\[2\]'",
                        "bus[2]"),
    "block_without_nodes": ("block tree.b.0 parent tree.b nodes tree:16", "block tree.b.0 parent tree.b tree:16",
                            r"a block line is 'block NAME \[parent NAME\] nodes NODE...'", "tree.b.0"),
    "parent_without_name": ("block tree.b.0 parent tree.b nodes", "block tree.b.0 parent nodes",
                            r"a block line is 'block NAME \[parent NAME\] nodes NODE...'", "tree.b.0"),
    "block_without_name": ("block bus1 nodes", "block nodes", r"a block line is", "block nodes"),
    "block_before_any_net": ("# Partition of three_sink_tree.spef\nnet tree\n", "block early nodes tree:9\nnet tree\n",
                             r"block early comes before any net line", "early"),
    "parent_not_yet_listed": ("block tree.b.0 parent tree.b nodes tree:16",
                              "block tree.b.0 parent tree.c nodes tree:16",
                              r"parent tree.c of block tree.b.0 is not listed before it", "tree.b.0"),
    "parent_listed_after": ("block tree.b parent tree nodes tree:14 tree:15   # second branch\n"
                            "block tree.b.0 parent tree.b nodes tree:16",
                            "block tree.b.0 parent tree.b nodes tree:16\n"
                            "block tree.b parent tree nodes tree:14 tree:15",
                            r"parent tree.b of block tree.b.0 is not listed before it", "tree.b.0"),
    "parent_in_other_net": ("block bus1 nodes bus[1]:1",
                            "block bus1 nodes bus[1]:1\nblock bus1.0 parent tree.a nodes bus[1]:2",
                            r"parent tree.a of block bus1.0 is in net tree, not net bus\[1\]", "bus1.0"),
    "block_name_twice": ("block tree.b.0 parent tree.b nodes tree:16", "block tree.a parent tree.b nodes tree:16",
                         r"block name tree.a is used twice \(lines 4 and 6\)", "block tree.a parent tree.b"),
    "block_name_twice_across_nets": ("block bus1 nodes", "block tree.b nodes",
                                     r"block name tree.b is used twice \(lines 5 and 9\)", "block tree.b nodes"),
    "no_root_before_next_net": ("block tree nodes tree:1 tree:2 tree:3 tree:4 tree:5\n"
                                "block tree.a parent tree nodes tree:11 tree:12 tree:13\n"
                                "block tree.b parent tree nodes tree:14 tree:15   # second branch\n"
                                "block tree.b.0 parent tree.b nodes tree:16\n", "",
                                r"net tree has no root block", "net tree"),
    "no_root_at_file_end": ("block bus1 nodes bus[1]:1\n", "", r"net bus\[1\] has no root block", "net bus"),
    "second_root": ("block tree.b.0 parent tree.b nodes tree:16", "block tree.c nodes tree:16",
                    r"net tree has a second root block tree.c \(the first is tree on line 3\)", "tree.c"),
    "net_twice": ("net bus[1]\nblock bus1", "net tree\nblock bus1", r"net tree is listed twice \(lines 2 and 8\)",
                  "net tree\nblock bus1"),
    "pin_as_node": ("block tree.b.0 parent tree.b nodes tree:16", "block tree.b.0 parent tree.b nodes u1:A",
                    r"node u1:A of block tree.b.0 is not an internal node tree:INDEX of net tree", "u1:A"),
    "node_of_other_net": ("block bus1 nodes bus[1]:1", "block bus1 nodes tree:17",
                          r"node tree:17 of block bus1 is not an internal node bus\[1\]:INDEX", "tree:17"),
    "node_index_zero": ("nodes tree:16", "nodes tree:0", r"node tree:0 of block tree.b.0 is not an internal node",
                        "tree:0"),
    "node_twice": ("nodes tree:16", "nodes tree:3", r"node tree:3 is in both block tree \(line 3\) and block tree.b.0",
                   "nodes tree:3\n"),
}


@pytest.mark.parametrize("case", list(ERRORS))
def test_a_bad_partition_names_file_and_line(tmp_path, case):
    old, new, message, marker = ERRORS[case]
    assert old in EXAMPLE
    text = EXAMPLE.replace(old, new, 1)
    path = write(tmp_path, text)
    with pytest.raises(PartitionFileError, match=message) as failure:
        partition.read(path)
    print(f"{case}: {failure.value}")
    line = text[:text.index(marker)].count("\n") + 1
    assert str(failure.value).startswith(f"{path}:{line}: ")
    assert failure.value.line == line


def test_an_empty_partition_fails(tmp_path):
    path = write(tmp_path, "# nothing\n\n")
    with pytest.raises(PartitionFileError, match="no net is listed") as failure:
        partition.read(path)
    print(failure.value)
    assert str(failure.value).startswith(f"{path}:2: ")


def test_a_missing_partition_cannot_be_read(tmp_path):
    path = tmp_path / "missing.part"
    with pytest.raises(PartitionFileError, match=r"cannot be read \(No such file or directory\)") as failure:
        partition.read(path)
    print(failure.value)
    assert str(failure.value).startswith(f"{path}: ")
