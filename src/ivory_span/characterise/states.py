# Function and leakage from a DC sweep of every input vector

from dataclasses import dataclass
from functools import partial
from pathlib import Path

from .. import kits
from ..spice import cache, ngspice
from ..spice.deck import number, render, template
from ..spice.ngspice import NgspiceError
from . import logic
from .setting import Setting, deck_head


def states_deck(setting: Setting, cell: kits.CellFacts) -> str:
    fields = deck_head(setting, cell)
    inputs = [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    point = template("states_vector.ctl")
    blocks = []
    for index, vector in enumerate(logic.vectors(list(cell.inputs))):
        assignments = "\n".join(f"alter v{pin} dc = {number(setting.vdd * level)}"
                                for pin, level in zip(cell.inputs, vector))
        readings = [f"let out_{pin} = v({pin})" for pin in cell.outputs]
        readings += [f"let supply_{pin} = i(v{pin})" for pin in kits.PG_PINS[cell.kit]]
        report = " ".join([f"out_{pin}=$&out_{pin}" for pin in cell.outputs]
                          + [f"supply_{pin}=$&supply_{pin}" for pin in kits.PG_PINS[cell.kit]])
        blocks.append(render(point, index=index, assignments=assignments,
                             readings="\n".join(readings), report=report))
    return render(template("states.sp"), inputs="\n".join(inputs), vectors="\n".join(blocks), **fields)


@dataclass(frozen=True)
class States:
    tables: dict[str, dict[logic.Vector, int]]   # output -> truth table
    leakage: dict[logic.Vector, float]           # watts


def read_states(output: str, setting: Setting, cell: kits.CellFacts) -> States:
    label = setting.label(cell.name, "states")
    names = [f"out_{pin}" for pin in cell.outputs] + [f"supply_{pin}" for pin in kits.PG_PINS[cell.kit]]
    reports = ngspice.read_reports(output, "vector", names, label)
    vectors = logic.vectors(list(cell.inputs))
    if sorted(reports) != list(range(len(vectors))):
        raise NgspiceError(f"{label}: {len(reports)} of {len(vectors)} vectors reported")
    tables: dict[str, dict[logic.Vector, int]] = {pin: {} for pin in cell.outputs}
    leakage = {}
    for index, vector in enumerate(vectors):
        report = reports[index]
        failed = [name for name, value in report.items() if value is None]
        if failed:
            raise NgspiceError(f"{label}: vector {vector} has no {failed}")
        for pin in cell.outputs:
            tables[pin][vector] = logic.level(report[f"out_{pin}"], setting.vdd, f"{label} {pin} at {vector}")

        # The sources' currents flow into their positive node, so delivered power is -V*I.
        power = -sum(kits.supply_of(cell.kit, pin, setting.vdd) * report[f"supply_{pin}"]
                     for pin in kits.PG_PINS[cell.kit])
        if power <= 0:
            raise NgspiceError(f"{label}: leakage {power:g} W at {vector} is not positive")
        leakage[vector] = power
    return States(tables, leakage)


def run_states(setting: Setting, cell: kits.CellFacts, cache_folder: Path, runs: Path) -> cache.Outcome:
    """The outcome's value is the cell's States."""
    job = setting.job(states_deck(setting, cell), setting.label(cell.name, "states"), 2 ** len(cell.inputs))
    return cache.run_job(job, cache_folder, runs, partial(read_states, setting=setting, cell=cell))
