# Characterisation results of one cell, as a Liberty cell group

from dataclasses import dataclass, field

from .. import kits
from ..liberty import model
from ..liberty.header import Header
from . import grid, heldout, logic, supply
from .arc import ArcResult, ArcTables
from .input_power import InputPower


@dataclass
class CellResult:
    facts: kits.CellFacts
    functions: dict[str, str]
    leakage: dict[logic.Vector, float]          # watts
    arcs: dict[tuple[str, str], ArcResult] = field(default_factory=dict)   # (output, related_pin)
    input_powers: list[InputPower] = field(default_factory=list)


def heldout_bound(header: Header) -> tuple[float, float]:
    """The held-out bound, in percent and in the library's time unit."""
    return heldout.HELDOUT_PERCENT, header.to_time_unit(heldout.HELDOUT_PICOSECONDS * 1e-12)


def between_ratio(found: ArcResult, header: Header) -> float:
    """The settled grid's worst error at a midpoint or cell centre as a share of the
    held-out bound, 0 where the grid has no point between its grid points."""
    worst = found.worst
    if worst is None:
        return 0.0
    percent, absolute = heldout_bound(header)
    return worst.error / grid.bound(worst.reference, percent, absolute)


def written(found: ArcResult, header: Header) -> bool:
    """Whether an arc goes into the library: its worst held-out error is within the bound,
    and so is the worst error between the points of its settled grid, which a grid that
    reached the point limit can keep."""
    return (heldout.passes(found.heldout_worst(heldout_bound(header)[1]), *heldout_bound(header))
            and between_ratio(found, header) <= 1.0)


def table_size(tables: ArcTables) -> tuple[int, int]:
    return len(tables.index_1), len(tables.index_2)


def templates(result: CellResult) -> list[model.TableTemplate]:
    sizes = sorted({table_size(found.default) for found in result.arcs.values()})
    lengths = sorted({len(found.index_1) for found in result.input_powers})
    return ([model.delay_template(rows, columns) for rows, columns in sizes]
            + [model.power_template(rows, columns) for rows, columns in sizes]
            + [model.power_template(rows) for rows in lengths])


def timing_group(related_pin: str, sense: str, tables: ArcTables, when: str = "",
                 sdf_cond: str = "") -> model.Timing:
    template = model.delay_template(*table_size(tables)).name
    return model.Timing(related_pin, sense, {
        name: model.Table(template, list(tables.index_1), list(tables.index_2), tables.tables[name])
        for name in model.TIMING_TABLES}, when=when, sdf_cond=sdf_cond)


def output_power(related_pin: str, tables: ArcTables, when: str = "") -> model.InternalPower:
    template = model.power_template(*table_size(tables)).name
    return model.InternalPower({
        name: model.Table(template, list(tables.index_1), list(tables.index_2), tables.tables[name])
        for name in model.POWER_TABLES}, related_pin=related_pin, when=when)


def input_power_group(found: InputPower) -> model.InternalPower:
    """An input pin's group, whose when holds the side state, so that an input transition
    is counted here only where no output switches and its energy is in no arc's tables."""
    template = model.power_template(len(found.index_1)).name
    return model.InternalPower({name: model.Table(template, list(found.index_1), [], [list(found.tables[name])])
                                for name in model.POWER_TABLES}, when=found.state.when)


def cell_group(result: CellResult, header: Header) -> model.Cell:
    facts = result.facts
    power, ground = kits.primary_pins(facts.kit)
    leakages = list(result.leakage.items())
    mean = sum(watts for _, watts in leakages) / len(leakages)
    cell = model.Cell(facts.name, facts.area, header.to_leakage_unit(mean))
    cell.leakage_power = [model.LeakagePower(logic.state_when(list(facts.inputs), vector),
                                             header.to_leakage_unit(watts)) for vector, watts in leakages]
    cell.pg_pins = [model.PgPin(pin, pg_type, pin) for pin, pg_type in kits.PG_PINS[facts.kit].items()]

    # Input pins take the largest capacitance of their arcs and the smallest last slew
    for pin in facts.inputs:
        arcs = [found for (_, related), found in result.arcs.items() if related == pin]
        if not arcs:
            raise ValueError(f"{facts.name}: input {pin} has no arc, so no capacitance was measured")
        rise = max(found.rise_capacitance for found in arcs)
        fall = max(found.fall_capacitance for found in arcs)
        input_pin = model.Pin(pin, "input", power, ground, capacitance=(rise + fall) / 2,
                              rise_capacitance=rise, fall_capacitance=fall,
                              max_transition=min(found.default.index_1[-1] for found in arcs))
        input_pin.internal_powers = [input_power_group(found) for found in result.input_powers
                                     if found.pin == pin and found.supply_settled]
        cell.pins.append(input_pin)

    # Output pins hold the timing and internal_power groups, a default one an arc and one a
    # side state of an arc with several
    for output in facts.outputs:
        arcs = [found for (out, _), found in result.arcs.items() if out == output]
        pin = model.Pin(output, "output", power, ground, function=result.functions[output])
        if arcs:
            pin.max_capacitance = min(found.default.index_2[-1] for found in arcs)
        for found in arcs:
            if not written(found, header):
                continue
            pin.timings.append(timing_group(found.arc.related_pin, found.arc.timing_sense, found.default))
            for state, tables in found.conditional:
                pin.timings.append(timing_group(found.arc.related_pin, state.sense, tables,
                                                state.when, state.sdf_cond))
            if found.power_settled:
                pin.internal_powers.append(output_power(found.arc.related_pin, found.default))
                pin.internal_powers += [output_power(found.arc.related_pin, tables, state.when)
                                        for state, tables in found.conditional]
        cell.pins.append(pin)
    return cell


def heldout_record(error: heldout.HeldOut, header: Header) -> dict:
    record = {"table": error.table, "slew": error.point[0], "load": error.point[1],
              "simulated": error.simulated, "interpolated": error.interpolated, "percent": error.percent}
    return record | {"ratio": error.ratio(*heldout_bound(header))}


def heldout_summary(found: ArcResult, header: Header) -> dict:
    points = list(dict.fromkeys(error.point for error in found.heldout))
    return {"percent": heldout.HELDOUT_PERCENT, "picoseconds": heldout.HELDOUT_PICOSECONDS,
            "points": [list(point) for point in points],
            "errors": [heldout_record(error, header) for error in found.heldout],
            "worst": heldout_record(found.heldout_worst(heldout_bound(header)[1]), header),
            "written": written(found, header)}


def power_summary(share: float, written_: bool) -> dict:
    """The supply current's largest excess over leakage as a share of the internal
    energies, against its bound, and whether the power groups are written."""
    return {"supply_share": share, "bound": supply.SETTLE_SHARE, "written": written_}


def summary(result: CellResult, header: Header) -> dict:
    arcs = []
    for (output, related_pin), found in result.arcs.items():
        worst = found.worst
        arcs.append({
            "output": output, "related_pin": related_pin, "timing_sense": found.arc.timing_sense,
            "side_states": [state.when for state in found.arc.states],
            "grid": [len(found.default.index_1), len(found.default.index_2)],
            "rounds": found.rounds, "capped": found.capped,
            "worst_midpoint": None if worst is None else {
                "table": worst.table, "slew": worst.point[0], "load": worst.point[1],
                "error": worst.error, "percent": worst.percent, "simulated": worst.reference,
                "ratio": between_ratio(found, header)},
            "heldout": heldout_summary(found, header),
            "power": power_summary(found.supply_share, found.power_settled),
        })
    inputs = [{"pin": found.pin, "when": found.state.when}
              | power_summary(found.supply_share, found.supply_settled) for found in result.input_powers]
    return {"cell": result.facts.name, "time_unit": header.time_unit,
            "capacitive_load_unit": list(header.capacitive_load_unit), "functions": result.functions,
            "arcs": arcs, "input_power": inputs}
