#!/usr/bin/env python3
# Mesh timing of the float reduction path

import argparse
import os
import json
import platform
import sys
import time
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ivory_span import report  # noqa: E402
from ivory_span.reduce import partition  # noqa: E402
from ivory_span.reduce.series import Arithmetic, log10  # noqa: E402
from ivory_span.reduce.suppress import Reduction, moments  # noqa: E402
from tests.cases.nets.shapes import mesh  # noqa: E402

CASES = Path(__file__).resolve().parent
MESHES = [(32, Fraction(1)), (32, Fraction(1, 10)), (64, Fraction(1)), (64, Fraction(1, 10))]


def processor() -> str:
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return platform.processor() or "unknown"


def measure(rows: int, ratio: Fraction) -> dict:
    shape = mesh(rows, rows, ratio)
    network = shape.network()
    network = network.scaled(*network.elmore_scale(shape.driver)).converted(float)

    # partition, then suppress block by block
    print(f"{shape.name}: partitioning", flush=True)
    start = time.process_time()
    blocks = partition.bisect(network.graph(), network.ports)
    partitioned = time.process_time()
    numbers = Arithmetic(float)
    reduction = Reduction(network, numbers)
    widest = 0
    largest = 0
    for block in partition.post_order(blocks):
        component = reduction.suppress(block)
        if component is not None:
            widest = max(widest, len(component.boundary) + len(block.inner))
            largest = max(largest, len(block.inner))
    reduced = time.process_time()
    transfers = reduction.transfer(shape.driver, shape.sinks)
    finished = time.process_time()
    print(f"{shape.name}: reduced in {reduced - partitioned:.2f} CPU s", flush=True)

    # compare with the Fraction path where its moments are committed
    found = {t.sink: moments(numbers, t) for t in transfers}
    finite = all(np.all(np.isfinite(values)) for values in found.values())
    agreement = None
    fraction_seconds = None
    reference = CASES / f"{shape.name}_moments.json"
    if reference.is_file():
        record = json.loads(reference.read_text())
        fraction_seconds = record["cpu_seconds"]
        agreement = max(abs(float((Fraction(value) - Fraction(exact)) / Fraction(exact)))
                        for sink, values in found.items()
                        for value, exact in zip(values, record["moments"][sink]))

    return {"case": shape.name, "nodes": len(network.nodes), "blocks": len(partition.post_order(blocks)),
            "largest": largest, "widest": widest,
            "log10": max(log10(c.determinant.scale) for c in reduction.components.values()),
            "partition": partitioned - start, "reduce": reduced - partitioned, "transfer": finished - reduced,
            "products": numbers.multiplications, "finite": finite, "agreement": agreement,
            "fraction": fraction_seconds}


def write(results: list[dict], path: Path, commit: str) -> None:
    lines = [
        "# Reduction of meshes",
        "",
        f"Written by `tests/cases/nets/write_reduce_report.py` (`make reduce-report`) at commit {commit}, on one",
        f"core of an {processor()}. Times are CPU seconds of the float64 production path.",
        "",
        "Each mesh is fed at one corner through a 10 ohm driver-side segment, with mesh segments of the",
        "stated ratio times its conductance and 1 fF a node, and three sinks. The partition is recursive",
        "Kernighan-Lin bisection with leaves of at most 12 inner nodes. The products column counts every",
        "coefficient product of the series arithmetic. log10 det(G) is the decimal logarithm of the last",
        "component's scale, which float64 cannot hold as a number once it passes 308 either way.",
        "",
        "| mesh | nodes | blocks | largest block | widest matrix | log10 det(G) | partition s | "
        "reduction s | transfer s | products | moments finite | against Fraction | Fraction s |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        agreement = "not run" if r["agreement"] is None else f"{r['agreement']:.1e}"
        fraction = "not run" if r["fraction"] is None else f"{r['fraction']:.0f}"
        lines.append(f"| {r['case']} | {r['nodes']} | {r['blocks']} | {r['largest']} | {r['widest']} | "
                     f"{r['log10']:.1f} | {r['partition']:.2f} | {r['reduce']:.2f} | {r['transfer']:.3f} | "
                     f"{r['products']:.3e} | {'yes' if r['finite'] else 'no'} | {agreement} | {fraction} |")
    lines += [
        "",
        "The largest block is the most inner nodes that one block suppresses, and the widest matrix the",
        "most rows (inner and boundary) that one elimination works on. Against Fraction is the worst",
        "relative difference of the sixteen moments of every sink from those of the Fraction production",
        "path in `tests/cases/nets/MESH_moments.json`, written by `write_mesh_moments.py`, and Fraction s",
        "is the CPU time of that run as its file records it. The 64x64 meshes have no Fraction run.",
        "",
    ]
    path.write_text("\n".join(lines))


def main() -> None:
    parser = argparse.ArgumentParser(description="Time the float reduction path on meshes.")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "reduce.md")
    args = parser.parse_args()

    # name the commit from the repository root, whatever folder the script is started in
    os.chdir(ROOT)
    commit = report.commit(Path("reports"))
    results = [measure(rows, ratio) for rows, ratio in MESHES]
    write(results, args.out, commit)
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
