# SDF testbench

import re

IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
DIRECTIONS = ("input", "output")


class BenchError(ValueError):
    pass


def period_text(period_ns: float) -> str:
    """The period in ns on the bench's 1 ps grid."""
    picoseconds = round(period_ns * 1000)
    if picoseconds < 1 or abs(period_ns * 1000 - picoseconds) > 1e-6:
        raise BenchError(f"period {period_ns!r} ns is not a positive whole number of ps")
    return f"{picoseconds / 1000:.3f}"


def bench_text(top: str, ports: list[tuple[str, str]], sdf_name: str, steps: list[dict[str, int]],
               period_ns: float) -> str:
    """A testbench module bench that annotates TOP (instance dut) from sdf_name, applies step k
    at k times period_ns and prints every output change as "change OUTPUT VALUE TIME_PS"."""
    # Check the names
    for name in [top, *(name for name, _ in ports)]:
        if not IDENTIFIER.match(name):
            raise BenchError(f"{name!r} is not a plain Verilog identifier")
    if re.search(r'["\\\n]', sdf_name) or not sdf_name:
        raise BenchError(f"SDF name {sdf_name!r} cannot be written as a Verilog string")
    names = [name for name, _ in ports]
    if len(set(names)) != len(names):
        raise BenchError(f"ports {names} repeat a name")
    for name, direction in ports:
        if direction not in DIRECTIONS:
            raise BenchError(f"port {name} has direction {direction!r}, not input or output")
    inputs = [name for name, direction in ports if direction == "input"]
    outputs = [name for name, direction in ports if direction == "output"]
    if not outputs:
        raise BenchError(f"{top} has no output to watch")

    # Check the steps
    if not steps:
        raise BenchError("the bench has no step")
    missing = sorted(set(inputs) - set(steps[0]))
    if missing:
        raise BenchError(f"the first step leaves {', '.join(missing)} unset")
    for k, step in enumerate(steps):
        for name, level in step.items():
            if name not in inputs:
                raise BenchError(f"step {k} drives {name}, which is not an input of {top}")
            if level not in (0, 1):
                raise BenchError(f"step {k} drives {name} to {level!r}, not 0 or 1")
    period = period_text(period_ns)

    # Declarations and the instance
    lines = ["`timescale 1ns/1ps", "", "module bench;"]
    lines += [f"  reg {name};" for name in inputs]
    lines += [f"  wire {name};" for name in outputs]
    lines += ["", f"  {top} dut ({', '.join(f'.{name}({name})' for name in names)});", ""]

    # Annotation before the first step, so that no event is scheduled with the specify delays
    lines += ["  initial begin", '    $timeformat(-12, 0, "", 0);', f'    $sdf_annotate("{sdf_name}", dut);']
    for k, step in enumerate(steps):
        prefix = "" if k == 0 else f"#{period} "
        assignments = [f"{name} = 1'b{level};" for name, level in sorted(step.items())]
        if not assignments:
            lines.append(f"    {prefix.strip()};")
            continue
        lines.append(f"    {prefix}{assignments[0]}")
        lines += [f"    {assignment}" for assignment in assignments[1:]]
    lines += [f"    #{period} $finish;", "  end", ""]

    # Output changes
    lines += [f'  always @({name}) $display("change {name} %b %0t", {name}, $realtime);' for name in outputs]
    lines += ["endmodule", ""]
    return "\n".join(lines)
