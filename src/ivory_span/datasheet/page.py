# Datasheet page

import textwrap
from pathlib import Path

import matplotlib
import matplotlib.style
import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .figures import figures
from .inputs import Arc
from .sheet import Sheet

CURVES = (("cell_rise", "delay"), ("cell_fall", "delay"), ("rise_transition", "transition"),
          ("fall_transition", "transition"))
WIDTH = 13.0            # inches
ROW = 2.7               # inches a row of plots
NOTE_LINE = 0.17        # inches a line of notes
NOTE_WIDTH = 180        # characters a line of notes
DPI = 100
BINS = 40
CLIP_PERCENT = 100.0    # errors beyond this go into the end bins


def heldout_notes(sheet: Sheet) -> list[str]:
    lines = []
    for arc in sheet.summary.arcs:
        label = f"{arc.related_pin} to {arc.output}"
        heldout = arc.heldout
        bound = f"{heldout.percent:g}% or {heldout.picoseconds:g} ps"
        worst = heldout.worst
        count = len(heldout.points)
        line = (f"{label}: {count} held-out point{'' if count == 1 else 's'}, worst error {heldout.worst_ratio:.2f} of the "
                f"bound ({bound}) in {worst.table} at {worst.slew * sheet.picoseconds:.4g} ps and "
                f"{worst.load * sheet.femtofarads:.4g} fF.")
        if not heldout.written:
            line += " The arc is left out of the library, so its errors are not in the histogram."
        lines.append(line)
    return lines


def kit_line(sheet: Sheet) -> str:
    if sheet.kit_note is not None:
        return (f"Kit error: none at {sheet.corner}, because the kit ships no tables there. Signoff's "
                f"reference check in {sheet.report} says: {sheet.kit_note}.")
    return f"Kit error: (own - kit) / |kit| at every table point of every group, from {sheet.reference}."


def draw_no_kit(axes, sheet: Sheet) -> None:
    axes.set_title("against the kit's tables\nnone at this corner", fontsize="medium")
    axes.axis("off")
    text = (f"The kit ships no tables at {sheet.corner}, so this page has no kit histogram. "
            f"Signoff: {sheet.kit_note}.")
    axes.text(0.5, 0.5, textwrap.fill(text, 48), transform=axes.transAxes, ha="center", va="center")


def notes(sheet: Sheet) -> list[str]:
    conditional = sheet.conditional_count()
    curves = "Curves: the default timing group of every arc, one line an input transition of its grid."
    if conditional:
        curves += (f" The {conditional} conditional groups (with when) are not plotted, to keep the page "
                   f"readable, and are counted in the histograms.")
    return [f"Liberty model: {sheet.fragment}, cell summary: {sheet.summary.path}.",
            curves,
            kit_line(sheet),
            f"Signoff error: (table - ngspice) / |ngspice| at signoff's points, with the greatest ngspice value over "
            f"the side states, from {sheet.report}.",
            "Held-out error: (interpolated - simulated) / |simulated| at every held-out point of every written "
            "table, from the cell summary.",
            *heldout_notes(sheet)]


def draw_curves(axes, sheet: Sheet, arc: Arc, table_name: str, quantity: str, colours) -> None:
    table = sheet.groups()[arc].tables[table_name]
    loads = numpy.array(table.index_2) * sheet.femtofarads
    for row, (slew, values) in enumerate(zip(table.index_1, table.values)):
        axes.plot(loads, numpy.array(values) * sheet.picoseconds, marker=".", markersize=3, linewidth=1,
                  color=colours[row], label=f"{slew * sheet.picoseconds:.4g}")
    axes.set_xscale("log")
    axes.set_xlabel("load (fF)")
    axes.set_ylabel(f"{quantity} (ps)")
    axes.set_title(f"{arc.related_pin} to {arc.output}, {table_name}")
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)


def draw_histogram(axes, errors: list[float], what: str, empty: str) -> None:
    found = figures(errors)
    axes.set_title(found.title(what).replace(": ", "\n", 1), fontsize="medium")
    axes.set_xlabel("error (%)")
    axes.set_ylabel("points")
    if not errors:
        axes.text(0.5, 0.5, empty, transform=axes.transAxes, ha="center", va="center", wrap=True)
        axes.set_xticks([])
        axes.set_yticks([])
        return

    # Put errors beyond the clip into the end bins and say how many
    limit = min(max(abs(error) for error in errors), CLIP_PERCENT) or 1.0
    clipped = sum(1 for error in errors if abs(error) > limit)
    axes.hist(numpy.clip(errors, -limit, limit), bins=numpy.linspace(-limit, limit, BINS + 1), color="tab:blue")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.axvline(0.0, color="black", linewidth=0.6)
    if clipped:
        axes.text(0.02, 0.95, f"{clipped} beyond ±{limit:g}% in the end bins", transform=axes.transAxes,
                  va="top", fontsize="small")


def draw(sheet: Sheet) -> Figure:
    arcs = [arc for arc, _ in sheet.default_groups()]
    lines = [wrapped for line in notes(sheet) for wrapped in textwrap.wrap(line, NOTE_WIDTH, subsequent_indent="    ")]
    notes_height = NOTE_LINE * (len(lines) + 1)
    figure = Figure(figsize=(WIDTH, ROW * (len(arcs) + 1) + notes_height + 0.5), dpi=DPI, layout="constrained")
    figure.suptitle(f"{sheet.cell.name} at {sheet.corner} ({sheet.kit})", fontsize="x-large")
    grid = figure.add_gridspec(len(arcs) + 2, 1, height_ratios=[ROW] * (len(arcs) + 1) + [notes_height])

    # Plot delay and transition against load, one row an arc
    for number, arc in enumerate(arcs):
        row = grid[number].subgridspec(1, len(CURVES))
        rows = len(sheet.groups()[arc].tables[CURVES[0][0]].index_1)
        colours = [matplotlib.colormaps["viridis"](share) for share in numpy.linspace(0.0, 0.9, rows)]
        for column, (table_name, quantity) in enumerate(CURVES):
            axes = figure.add_subplot(row[column])
            draw_curves(axes, sheet, arc, table_name, quantity, colours)
        axes.legend(title="input transition (ps)", loc="upper left", bbox_to_anchor=(1.02, 1.0),
                    fontsize="x-small", title_fontsize="x-small")

    # Plot the three error histograms
    row = grid[len(arcs)].subgridspec(1, 3)
    if sheet.kit_note is None:
        draw_histogram(figure.add_subplot(row[0]), sheet.kit_errors(), "against the kit's tables",
                       "no kit comparison")
    else:
        draw_no_kit(figure.add_subplot(row[0]), sheet)
    draw_histogram(figure.add_subplot(row[1]), sheet.signoff_errors(), "against signoff's ngspice runs",
                   "no signoff runs")
    draw_histogram(figure.add_subplot(row[2]), sheet.heldout_errors(), "against held-out ngspice points",
                   f"no held-out points in {sheet.summary.path.name}")

    # Write the notes below
    axes = figure.add_subplot(grid[len(arcs) + 1])
    axes.axis("off")
    axes.text(0.0, 1.0, "\n".join(lines), transform=axes.transAxes, va="top", ha="left", fontsize="small")
    return figure


def write_page(sheet: Sheet, path: Path) -> None:
    """Writes the page as a PNG with the default style, whatever the user's matplotlibrc
    says, and with no Software entry, so the same inputs give the same bytes."""
    with matplotlib.style.context("default"):
        figure = draw(sheet)
        FigureCanvasAgg(figure)
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, format="png", dpi=DPI, metadata={"Software": None})
