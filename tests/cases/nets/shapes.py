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
