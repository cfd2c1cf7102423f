# Supply charge, energy and the settle test of the supply current

import math
from dataclasses import dataclass

from .. import kits
from ..spice.deck import number

# The supply power, averaged over the last TAIL_SHARE of each interval, must be back at the
# DC leakage of the state after the edge: its excess, carried over the whole interval, must be
# within SETTLE_SHARE of the point's internal energy, or within SETTLE_JOULES where the point
# draws almost nothing. The excess is about what one doubling of the window would add. The
# share is taken of both edges' magnitudes together, because one edge can return to the
# supply nearly what the other draws: sky130_fd_sc_hd__nand2_1 with A rising and B low gave
# -3.2 fJ, and A falling +3.8 fJ. 1e-19 J is less than a ten-thousandth of the C*V^2 of the
# smallest load index of either kit (0.5 fF at 1.8 V, 1 fF at 1.2 V).
#
# A node that an NMOS charges towards VDD less its threshold draws a subthreshold current
# that falls as 1/t, so its excess stays level as the window doubles and retries cannot
# settle it: sg13g2_nand3_1 C to Y with A&B at slow_1p08V_125C stayed at 1.5% from 2 ns to
# 16 ns. Such a point still gives its delays and transitions, and its power tables are
# left out of the library with the share that was measured.
#
# The current is averaged, not sampled with find at=, because a sample carries the
# integration's step-to-step ripple: sky130_fd_sc_hd__inv_1 at tt_025C_1v80 gave samples of
# -280 to +200 nW against a leakage of 6 pW, while the average over the tail was within
# 0.1 nW of it.
SETTLE_SHARE = 0.01

# The deck judges the settle test at full precision and the reader again from the echoed
# six digits, in which the internal energy of a rising output, the supply energy less
# C*V^2, loses digits: sky130_fd_sc_hd__a21oi_2 A1 at tt_025C_1v20 had an attempt that the
# deck rejected and the reader put at 0.9999996% against 1%. The reader takes the deck's
# verdict where the two lie within VERDICT_MARGIN of the bound, as a share of it.
VERDICT_MARGIN = 1e-3
SETTLE_JOULES = 1e-19
TAIL_SHARE = 0.1
EDGES = (1, 2)


def supplied_pins(kit: str, vdd: float) -> dict[str, float]:
    """The pg pins that deliver energy, with their voltages. A grounded pin delivers none."""
    voltages = {pin: kits.supply_of(kit, pin, vdd) for pin in kits.PG_PINS[kit]}
    return {pin: volts for pin, volts in voltages.items() if volts != 0.0}


def charge_name(edge: int, pin: str) -> str:
    """The integral of the pin's source current over an edge's interval, in coulombs."""
    return f"supply_charge{edge}_{pin.lower()}"


def tail_name(edge: int, pin: str) -> str:
    """The pin's source current averaged over the last TAIL_SHARE of the interval, in amperes."""
    return f"supply_tail{edge}_{pin.lower()}"


def leakage_name(edge: int, pin: str) -> str:
    """The pin's source current in the DC state after an edge, in amperes."""
    return f"supply_leakage{edge}_{pin.lower()}"


def length_name(edge: int) -> str:
    return f"interval{edge}"


def reported(kit: str, vdd: float) -> dict[str, str]:
    """The echo fields of the supply energy and its settle test, with the ngspice value of
    each. The DC currents live in the const plot, the others in the transient's plot."""
    names = {length_name(edge): f"$&{length_name(edge)}" for edge in EDGES}
    for edge in EDGES:
        for pin in supplied_pins(kit, vdd):
            names[charge_name(edge, pin)] = f"$&{charge_name(edge, pin)}"
            names[tail_name(edge, pin)] = f"$&{tail_name(edge, pin)}"
            names[leakage_name(edge, pin)] = f"$&const.{leakage_name(edge, pin)}"
    return names


def power_expression(kit: str, vdd: float, name) -> str:
    """An ngspice expression of the power delivered by every supplied pin, from the vector
    that name(pin) gives for each. ngspice's source current flows into the positive node,
    so delivered power is minus V times it."""
    terms = [f"{number(volts)} * {name(pin)}" for pin, volts in supplied_pins(kit, vdd).items()]
    return f"-({' + '.join(terms)})"


def leakage_vectors(kit: str, vdd: float) -> str:
    """Control lines that make the DC current vectors in the const plot before any analysis."""
    return "\n".join(f"let {leakage_name(edge, pin)} = 0" for edge in EDGES for pin in supplied_pins(kit, vdd))


def leakage_lines(kit: str, vdd: float, edge: int) -> str:
    """Control lines that keep each supplied pin's DC current in the const plot, after an op."""
    return "\n".join(f"let const.{leakage_name(edge, pin)} = i(v{pin})" for pin in supplied_pins(kit, vdd))


def measure_lines(kit: str, vdd: float, start: str, indent: str) -> str:
    """Control lines that integrate every supplied pin's current over each interval and
    average it over the interval's tail. The interval of the first edge runs from start to
    t_before2, that of the second from t_edge2 to t_stop, as the input's charge1 and
    charge2 do. An average over a simulated span cannot fail, as find at= cannot."""
    lines = [f"let {length_name(1)} = t_before2 - {start}",
             f"let {length_name(2)} = const.t_stop - const.t_edge2",
             f"let tail1 = t_before2 - {TAIL_SHARE} * {length_name(1)}",
             f"let tail2 = const.t_stop - {TAIL_SHARE} * {length_name(2)}"]
    bounds = {1: (start, "$&t_before2"), 2: ("$&const.t_edge2", "$&const.t_stop")}
    for edge in EDGES:
        begin, stop = bounds[edge]
        for pin in supplied_pins(kit, vdd):
            lines.append(f"meas tran {charge_name(edge, pin)} integ i(v{pin}) from={begin} to={stop}")
            lines.append(f"meas tran {tail_name(edge, pin)} avg i(v{pin}) from=$&tail{edge} to={stop}")
    return "\n".join(indent + line for line in lines)


def settle_lines(kit: str, vdd: float, load_energy: tuple[str, str], indent: str) -> str:
    """Control lines that set supply_settled to 1 when the supply current is back at
    leakage at the end of both intervals, as settled_at_leakage judges it. load_energy
    holds an ngspice expression of each edge's load energy."""
    lines = []
    for edge, load in zip(EDGES, load_energy):
        energy = power_expression(kit, vdd, lambda pin: charge_name(edge, pin))
        tail = power_expression(kit, vdd, lambda pin: tail_name(edge, pin))
        leakage = power_expression(kit, vdd, lambda pin: f"const.{leakage_name(edge, pin)}")
        lines += [f"let internal{edge} = {energy} - ({load}) - ({leakage}) * {length_name(edge)}",
                  f"let excess{edge} = abs({tail} - ({leakage})) * {length_name(edge)}"]
    bound = f"max({SETTLE_SHARE} * (abs(internal1) + abs(internal2)), {SETTLE_JOULES})"
    lines += ["let supply_settled = 1",
              f"if excess1 > {bound} | excess2 > {bound}",
              "  let supply_settled = 0",
              "end"]
    return "\n".join(indent + line for line in lines)


@dataclass(frozen=True)
class Edge:
    """What the supplies did over one edge's interval, in SI units."""
    energy: float       # delivered by every supplied pin
    tail_power: float   # averaged over the interval's tail
    leakage: float      # DC power of the state after the edge
    length: float       # seconds

    def internal(self, load_energy: float) -> float:
        """Supply energy less the load's energy and the leakage of the settled state."""
        return self.energy - load_energy - self.leakage * self.length


def edge_of(report: dict[str, float | None], kit: str, vdd: float, edge: int) -> Edge | None:
    """One edge's supply figures from a report, or None where one is missing."""
    pins = supplied_pins(kit, vdd)
    names = [length_name(edge)] + [name(edge, pin) for pin in pins for name in (charge_name, tail_name, leakage_name)]
    if any(report.get(name) is None for name in names):
        return None
    return Edge(energy=-sum(volts * report[charge_name(edge, pin)] for pin, volts in pins.items()),
                tail_power=-sum(volts * report[tail_name(edge, pin)] for pin, volts in pins.items()),
                leakage=-sum(volts * report[leakage_name(edge, pin)] for pin, volts in pins.items()),
                length=report[length_name(edge)])


def excess_share(edges: list[tuple[Edge | None, float]]) -> float:
    """The largest excess of an edge's tail over leakage, carried over its interval, as a
    share of both edges' internal energies, given each edge with its load energy. A
    missing edge, or an excess with no energy to share it, gives infinity."""
    if not edges or any(edge is None for edge, _ in edges):
        return math.inf
    scale = sum(abs(edge.internal(load_energy)) for edge, load_energy in edges)
    excess = max(abs(edge.tail_power - edge.leakage) * edge.length for edge, _ in edges)
    if excess <= SETTLE_JOULES:
        return 0.0
    return excess / scale if scale > 0 else math.inf


def within_bound(share: float, lenience: int = 0) -> bool:
    """Whether a share passes the settle test, with lenience 1 where the deck passed it
    and -1 where the deck failed it, so that the reader disagrees only past rounding."""
    return share <= SETTLE_SHARE * (1.0 + lenience * VERDICT_MARGIN)


def settled_at_leakage(edges: list[tuple[Edge | None, float]]) -> bool:
    """Whether the supply current was back at leakage at the end of every edge's interval,
    given each edge with its load energy. A missing edge has not settled."""
    return within_bound(excess_share(edges))


def deck_share(share: float, judged: bool) -> float:
    """A point's share, held at the bound where the deck judged it settled and the
    reader's digits put it just past."""
    return min(share, SETTLE_SHARE) if judged else share
