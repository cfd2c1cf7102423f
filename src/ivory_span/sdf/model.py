# SDF model

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Delay:
    """Output rise and fall delays in ns, written as full triples."""

    rise: float
    fall: float


@dataclass
class Iopath:
    """One IOPATH of an instance. cond is the Liberty sdf_cond of a conditional timing group, and
    is empty for the default arc."""

    input: str
    output: str
    delay: Delay
    cond: str = ""


@dataclass
class Instance:
    name: str                        # instance name in the mapped netlist
    cell: str                        # CELLTYPE
    iopaths: list[Iopath] = field(default_factory=list)


@dataclass
class Interconnect:
    """A wire delay from a driver pin ("INSTANCE/PIN" or a port) to a sink pin."""

    driver: str
    sink: str
    delay: Delay


@dataclass
class Annotation:
    """Every delay of one mapped design at one kit, corner and primary-input transition."""

    design: str
    kit: str
    corner: str
    library: str                     # Liberty library name
    process: str
    temperature: float               # C
    voltage: float                   # V
    input_transition: float          # ns, the transition of every primary input
    instances: list[Instance] = field(default_factory=list)
    interconnects: list[Interconnect] = field(default_factory=list)
