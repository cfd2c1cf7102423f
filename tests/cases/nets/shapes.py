# Test net shapes

from fractions import Fraction

from ivory_span.reduce.network import GROUND, Network

FEMTO = Fraction(1, 10**15)


class Shape:
    """Segments of one net as (from, to, ohms) and capacitors to ground as (node, farads), with its
    driver and sinks. Values are Fractions so that exact tests can use them as they are."""

    def __init__(self, name: str, driver: str):
        self.name = name
        self.driver = driver
        self.segments: list[tuple[str, str, Fraction]] = []
        self.capacitors: list[tuple[str, Fraction]] = []
        self.sinks: list[str] = []

    def segment(self, a: str, b: str, ohms, femtofarads) -> None:
        """A wire segment from a to b, its capacitance placed at b."""
        self.segments.append((a, b, Fraction(ohms)))
        self.capacitors.append((b, Fraction(femtofarads) * FEMTO))

    def sink(self, node: str, femtofarads) -> None:
        self.sinks.append(node)
        self.capacitors.append((node, Fraction(femtofarads) * FEMTO))

    def network(self) -> Network:
        return Network.from_elements([(a, b, 1 / ohms) for a, b, ohms in self.segments],
                                     [(node, GROUND, farads) for node, farads in self.capacitors],
                                     [self.driver] + self.sinks)


def branch(shape: Shape, start: str, prefix: str, count: int, ohms, femtofarads) -> str:
    """count segments in a row from start, the resistance growing by one ohm a segment so that no
    two segments are equal. Returns the far end."""
    node = start
    for i in range(count):
        following = f"{prefix}{i + 1}"
        shape.segment(node, following, Fraction(ohms) + i, Fraction(femtofarads) + Fraction(i, 10))
        node = following
    return node


def three_sink_tree() -> Shape:
    """A trunk of 10 segments and branches of 6, 9 and 14 leaving it at unequal points."""
    shape = Shape("three_sink_tree", "drv")
    branch(shape, "drv", "t", 10, 20, 2)
    shape.sink(branch(shape, "t4", "a", 6, 35, Fraction(3, 2)), 1)
    shape.sink(branch(shape, "t7", "b", 9, 25, 3), 2)
    shape.sink(branch(shape, "t10", "c", 14, 30, Fraction(5, 2)), 3)
    return shape


def thirty_node_tree() -> Shape:
    """30 nodes besides the driver: a trunk of 8 and branches of 5, 7 and 10."""
    shape = Shape("thirty_node_tree", "drv")
    branch(shape, "drv", "t", 8, 15, 2)
    shape.sink(branch(shape, "t3", "a", 5, 40, 1), Fraction(3, 2))
    shape.sink(branch(shape, "t6", "b", 7, 22, 3), Fraction(5, 2))
    shape.sink(branch(shape, "t8", "c", 10, 31, 2), 1)
    return shape


def mesh(rows: int, columns: int, ratio) -> Shape:
    """A grid of rows x columns nodes, fed at one corner through a 10 ohm driver-side segment, with
    mesh segments of ratio times its conductance and 1 fF a node. The sinks sit at the far corner,
    at the middle of the far edge and a third of the way along the bottom edge."""
    ratio = Fraction(ratio)
    shape = Shape(f"mesh_{rows}x{columns}_{float(ratio):g}", "drv")
    ohms = 10 / ratio

    # the driver-side segment and the grid
    shape.segment("drv", "m0_0", 10, 1)
    for r in range(rows):
        for c in range(columns):
            if (r, c) != (0, 0):
                shape.capacitors.append((f"m{r}_{c}", FEMTO))
            if c + 1 < columns:
                shape.segments.append((f"m{r}_{c}", f"m{r}_{c + 1}", ohms))
            if r + 1 < rows:
                shape.segments.append((f"m{r}_{c}", f"m{r + 1}_{c}", ohms))

    # sinks with unequal pin capacitance
    for node, femtofarads in ((f"m{rows - 1}_{columns - 1}", 2), (f"m{rows // 2}_{columns - 1}", 3),
                              (f"m{rows - 1}_{columns // 3}", 1)):
        shape.sink(node, femtofarads)
    return shape


def run(shape: Shape, start: str, prefix: str, count: int, ohms, ohms_step, femtofarads, femtofarads_step) -> str:
    """count segments in a row from start, each value stepping on from the last. Returns the far end."""
    node = start
    for i in range(count):
        following = f"{prefix}{i + 1}"
        shape.segment(node, following, Fraction(ohms) + i * Fraction(ohms_step),
                      Fraction(femtofarads) + i * Fraction(femtofarads_step))
        node = following
    return node


def nodes_of(shape: Shape) -> list[str]:
    """The driver, then every other node in the order the segments reach it."""
    found = {shape.driver: None}
    for a, b, _ in shape.segments:
        found.setdefault(a)
        found.setdefault(b)
    for node, _ in shape.capacitors:
        found.setdefault(node)
    return list(found)


class Net:
    """One net of a group under its SPEF name. A net that is not extracted stands for an aggressor
    whose parasitics the SPEF leaves out, so only its coupling ends are used."""

    def __init__(self, name: str, shape: Shape, extracted: bool = True):
        self.name = name
        self.shape = shape
        self.extracted = extracted


class Group:
    """The nets of one case, with coupling capacitors between nodes of two of them as (a, b,
    farads). Node names must be unique across the group."""

    def __init__(self, name: str):
        self.name = name
        self.nets: list[Net] = []
        self.couplings: list[tuple[str, str, Fraction]] = []
        self.owner: dict[str, Net] = {}

    @classmethod
    def single(cls, shape: Shape, net: str) -> "Group":
        group = cls(shape.name)
        group.add(net, shape)
        return group

    def add(self, name: str, shape: Shape, extracted: bool = True) -> Net:
        if name in {net.name for net in self.nets}:
            raise ValueError(f"{self.name}: net {name} is added twice")
        net = Net(name, shape, extracted)
        for node in nodes_of(shape):
            if node in self.owner:
                raise ValueError(f"{self.name}: node {node} is on both {self.owner[node].name} and {name}")
            self.owner[node] = net
        self.nets.append(net)
        return net

    def couple(self, a: str, b: str, femtofarads) -> None:
        for node in (a, b):
            if node not in self.owner:
                raise ValueError(f"{self.name}: coupling node {node} is on no net")
        if self.owner[a] is self.owner[b]:
            raise ValueError(f"{self.name}: coupling {a} {b} lies within net {self.owner[a].name}")
        self.couplings.append((a, b, Fraction(femtofarads) * FEMTO))

    def extracted(self) -> list[Net]:
        return [net for net in self.nets if net.extracted]

    def network(self, driver_ohms: dict[str, Fraction] | None = None) -> Network:
        """The nodal network of the extracted nets. A coupling to a net that is not extracted is
        grounded at that end. A driver given a resistance is fed from a new node source(driver),
        which is the port in its place."""
        driver_ohms = driver_ohms or {}
        resistors, capacitors, ports = [], [], []

        # stamp the extracted nets
        for net in self.extracted():
            shape = net.shape
            resistors += [(a, b, 1 / ohms) for a, b, ohms in shape.segments]
            capacitors += [(node, GROUND, farads) for node, farads in shape.capacitors]
            if shape.driver in driver_ohms:
                source = f"source({shape.driver})"
                resistors.append((source, shape.driver, 1 / Fraction(driver_ohms[shape.driver])))
                ports.append(source)
            else:
                ports.append(shape.driver)

        # stamp the couplings, grounding the ends that are not extracted
        for a, b, farads in self.couplings:
            ends = [node if self.owner[node].extracted else GROUND for node in (a, b)]
            if ends != [GROUND, GROUND]:
                capacitors.append((ends[0], ends[1], farads))

        for net in self.extracted():
            ports += net.shape.sinks
        return Network.from_elements(resistors, capacitors, ports)


def marked_run(shape: Shape, start: str, prefix: str, count: int, mark: int, ohms, femtofarads) -> str:
    """A run whose ohms and femtofarads are (base, step) pairs given in tenths. mark (1 to 9) is
    added in hundredths, so that digit names the run a value belongs to and no two runs of a case
    that carry different marks can share a value."""
    if not 1 <= mark <= 9:
        raise ValueError(f"{shape.name}: run {prefix} has mark {mark}, not a single digit")
    return run(shape, start, prefix, count, Fraction(str(ohms[0])) + Fraction(mark, 100), ohms[1],
               Fraction(str(femtofarads[0])) + Fraction(mark, 100), femtofarads[1])


def five_sink_tree() -> Shape:
    """60 nodes besides the driver: a trunk of 12, branches of 11 and 15 off it, and branches
    of 9 and 13 off those."""
    shape = Shape("five_sink_tree", "drv")
    trunk = marked_run(shape, "drv", "t", 12, 1, (18, "1.3"), ("1.9", "0.1"))
    shape.sink(trunk, "2.4")
    shape.sink(marked_run(shape, "t3", "a", 11, 2, (27, "1.5"), ("1.2", "0.2")), "1.6")
    shape.sink(marked_run(shape, "a4", "d", 9, 3, (41, "2.1"), ("2.6", "0.1")), "3.1")
    shape.sink(marked_run(shape, "t8", "b", 15, 4, (22, "1.1"), ("1.5", "0.1")), "1.1")
    shape.sink(marked_run(shape, "b6", "e", 13, 5, (33, "0.9"), ("2.2", "0.1")), "2.7")
    return shape


# Bus bits as (segments, fork node or 0 for a single sink, segments of the fork's leg)
BUS_BITS = {3: [(14, 9, 5), (19, 0, 0), (12, 4, 6)],
            5: [(16, 10, 4), (13, 0, 0), (20, 7, 5), (12, 5, 3), (18, 12, 6)]}


def bus(bits: int) -> Group:
    """bits parallel nets, bit k with its driver drv{k}, a main run w{k}_1, w{k}_2, ... to its
    first sink and, where it forks, a leg v{k}_1, ... to a second sink. Neighbouring bits are
    coupled node by node along the length that both main runs share."""
    group = Group(f"bus_{bits}")
    runs = 0
    for k, (length, fork, leg) in enumerate(BUS_BITS[bits]):
        shape = Shape(f"bit{k}", f"drv{k}")
        runs += 1
        end = marked_run(shape, f"drv{k}", f"w{k}_", length, runs, (16 + 3 * k, Fraction(7 + k, 10)),
                         (Fraction(11 + 3 * k, 10), "0.1"))
        shape.sink(end, Fraction(12 + 5 * k, 10))
        if fork:
            runs += 1
            shape.sink(marked_run(shape, f"w{k}_{fork}", f"v{k}_", leg, runs, (31 + 2 * k, "1.9"),
                                  (Fraction(14 - k, 10), "0.2")), Fraction(71 - 8 * k, 20))
        group.add(f"bit{k}", shape)

    # Coupling values step along the length, and the thousandths digit names the bit pair.
    for k in range(bits - 1):
        shared = min(BUS_BITS[bits][k][0], BUS_BITS[bits][k + 1][0])
        for i in range(shared):
            value = Fraction(3 + k, 10) + i * Fraction(2, 100) + Fraction(k + 1, 1000)
            group.couple(f"w{k}_{i + 1}", f"w{k + 1}_{i + 1}", value)
    return group


def aggressor_tree() -> Group:
    """A victim tree of three sinks (trunk of 9, branches of 7, 10 and 8) coupled to an
    aggressor line of 16 segments whose parasitics the SPEF leaves out. The aggressor runs
    beside the end of the trunk and branch c, and its last coupling lands on its sink pin."""
    group = Group("aggressor_tree")
    victim = Shape("victim", "drv")
    marked_run(victim, "drv", "t", 9, 1, (24, "1.2"), ("2.1", "0.1"))
    victim.sink(marked_run(victim, "t3", "a", 7, 2, (37, "1.7"), ("1.3", "0.2")), "2.2")
    victim.sink(marked_run(victim, "t6", "b", 10, 3, (21, "2.3"), ("1.7", "0.1")), "1.4")
    victim.sink(marked_run(victim, "t9", "c", 8, 4, (29, "1.4"), ("2.4", "0.1")), "3.3")
    group.add("victim", victim)

    aggressor = Shape("aggressor", "agg")
    aggressor.sink(marked_run(aggressor, "agg", "g", 16, 5, (19, "0.8"), ("1.6", "0.1")), "1.9")
    group.add("aggressor", aggressor, extracted=False)

    victim_nodes = [f"t{i}" for i in range(5, 10)] + [f"c{i}" for i in range(1, 8)]
    aggressor_nodes = [f"g{i}" for i in range(3, 14)] + ["g16"]
    for i, (a, b) in enumerate(zip(victim_nodes, aggressor_nodes)):
        group.couple(a, b, Fraction(45, 100) + i * Fraction(7, 100) + Fraction(3, 1000))
    return group
