# Partition file reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from ivory_span.reduce.partition import Block

INDEX = re.compile(r"[1-9]\d*")


class PartitionFileError(ValueError):
    def __init__(self, path, line: int | None, problem: str):
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {problem}")
        self.path = Path(path)
        self.line = line


@dataclass
class Listed:
    name: str
    net: str
    parent: str | None
    inner: tuple[str, ...]
    line: int
    children: list[str] = field(default_factory=list)


def internal(node: str, net: str) -> bool:
    prefix, _, index = node.rpartition(":")
    return prefix == net and INDEX.fullmatch(index) is not None


def read(path) -> dict[str, Block]:
    """The root block of every net in the file, in file order."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise PartitionFileError(path, None, f"cannot be read ({reason})") from error

    def fail(line: int, problem: str) -> PartitionFileError:
        return PartitionFileError(path, line, problem)

    nets: dict[str, int] = {}
    roots: dict[str, str] = {}
    blocks: dict[str, Listed] = {}
    owners: dict[str, tuple[str, int]] = {}
    net = None
    lines = text.splitlines()

    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue

        # open a net
        if fields[0] == "net":
            if len(fields) != 2:
                raise fail(number, f"a net line is 'net NAME', not {' '.join(fields)!r}")
            if net is not None and net not in roots:
                raise fail(nets[net], f"net {net} has no root block")
            net = fields[1]
            if net in nets:
                raise fail(number, f"net {net} is listed twice (lines {nets[net]} and {number})")
            nets[net] = number
            continue
        if fields[0] != "block":
            raise fail(number, f"unknown line {' '.join(fields)!r}, expected 'net' or 'block'")

        # read a block line
        shape = f"a block line is 'block NAME [parent NAME] nodes NODE...', not {' '.join(fields)!r}"
        if "nodes" not in fields[2:]:
            raise fail(number, shape)
        split = fields.index("nodes", 2)
        head, inner = fields[1:split], tuple(fields[split + 1:])
        if len(head) == 1:
            name, parent = head[0], None
        elif len(head) == 3 and head[1] == "parent":
            name, parent = head[0], head[2]
        else:
            raise fail(number, shape)
        if net is None:
            raise fail(number, f"block {name} comes before any net line")
        if name in blocks:
            raise fail(number, f"block name {name} is used twice (lines {blocks[name].line} and {number})")

        # check the parent
        if parent is None:
            if net in roots:
                raise fail(number, f"net {net} has a second root block {name} "
                                   f"(the first is {roots[net]} on line {blocks[roots[net]].line})")
            roots[net] = name
        elif parent not in blocks:
            raise fail(number, f"parent {parent} of block {name} is not listed before it")
        elif blocks[parent].net != net:
            raise fail(number, f"parent {parent} of block {name} is in net {blocks[parent].net}, not net {net}")

        # check the nodes
        for node in inner:
            if not internal(node, net):
                raise fail(number, f"node {node} of block {name} is not an internal node {net}:INDEX of net {net}")
            if node in owners:
                first, line_number = owners[node]
                raise fail(number, f"node {node} is in both block {first} (line {line_number}) and block {name}")
            owners[node] = (name, number)
        blocks[name] = Listed(name, net, parent, inner, number)
        if parent is not None:
            blocks[parent].children.append(name)

    # close the file
    if net is None:
        raise fail(max(len(lines), 1), "no net is listed")
    if net not in roots:
        raise fail(nets[net], f"net {net} has no root block")

    # build the trees children first
    built: dict[str, Block] = {}
    for listed in reversed(blocks.values()):
        built[listed.name] = Block(listed.name, listed.inner, tuple(built[child] for child in listed.children))
    return {net: built[root] for net, root in roots.items()}
