# Liberty model

from dataclasses import dataclass, field

THRESHOLDS = tuple(f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TRANSITION = "input_net_transition"
POWER_TRANSITION = "input_transition_time"
LOAD = "total_output_net_capacitance"


@dataclass
class TableTemplate:
    """A template of one axis has an empty variable_2 and index_2."""
    name: str
    variable_1: str
    variable_2: str
    index_1: list[float]
    index_2: list[float]
    kind: str = "lu_table_template"


@dataclass
class Table:
    """values[i][j] at index_1[i] and index_2[j]. A table of one axis has an empty
    index_2 and one row of values, values[0][i] at index_1[i]."""
    template: str
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    tables: dict[str, Table]
    timing_type: str = "combinational"
    when: str = ""
    sdf_cond: str = ""


@dataclass
class InternalPower:
    """rise_power and fall_power, in capacitive_load_unit times voltage_unit squared. An
    output pin's group names its related_pin; an input pin's names none."""
    tables: dict[str, Table]
    related_pin: str = ""
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    related_power_pin: str
    related_ground_pin: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)
    internal_powers: list[InternalPower] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class LeakagePower:
    when: str
    value: float


@dataclass
class Cell:
    name: str
    area: float
    cell_leakage_power: float
    leakage_power: list[LeakagePower] = field(default_factory=list)
    pg_pins: list[PgPin] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"cell {self.name} has no pin {name}")


@dataclass
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass
class Library:
    """A library group with its header, table templates and cells. Units are
    Liberty's own strings, and every number is in those units."""
    name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str | None
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: OperatingConditions
    voltage_map: list[tuple[str, float]]
    templates: list[TableTemplate] = field(default_factory=list)
    cells: list[Cell] = field(default_factory=list)
    delay_model: str = "table_lookup"

    @property
    def default_operating_conditions(self) -> str:
        return self.operating_conditions.name

    def cell(self, name: str) -> Cell:
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise KeyError(f"library {self.name} has no cell {name}")


def delay_template(rows: int, columns: int) -> TableTemplate:
    """A template of placeholder indexes, since every table carries its own."""
    return TableTemplate(f"delay_template_{rows}x{columns}", TRANSITION, LOAD,
                         [float(i + 1) for i in range(rows)], [float(i + 1) for i in range(columns)])


def power_template(rows: int, columns: int = 0) -> TableTemplate:
    """A power_lut_template of placeholder indexes, against load too where columns is given."""
    index_1 = [float(i + 1) for i in range(rows)]
    if not columns:
        return TableTemplate(f"power_template_{rows}", POWER_TRANSITION, "", index_1, [], "power_lut_template")
    return TableTemplate(f"power_template_{rows}x{columns}", POWER_TRANSITION, LOAD, index_1,
                         [float(i + 1) for i in range(columns)], "power_lut_template")
