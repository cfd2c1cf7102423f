#!/usr/bin/env python3
# Fraction moments of the 32x32 meshes

import argparse
import os
import json
import sys
import time
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ivory_span import report  # noqa: E402
from ivory_span.reduce import partition  # noqa: E402
from ivory_span.reduce.series import ORDER, Arithmetic  # noqa: E402
from ivory_span.reduce.suppress import moments, reduce  # noqa: E402
from tests.cases.nets.shapes import mesh  # noqa: E402

CASES = Path(__file__).resolve().parent

# Moments are kept to 30 significant digits, well past the 1e-9 that the float path is held to
DIGITS = 30


def decimal(value: Fraction) -> str:
    """value to DIGITS significant digits in scientific notation."""
    if value == 0:
        return "0"
    sign = "-" if value < 0 else ""
    value = abs(value)
    exponent = len(str(value.numerator)) - len(str(value.denominator))
    if value < Fraction(10) ** exponent:
        exponent -= 1
    mantissa = round(value * Fraction(10) ** (DIGITS - 1 - exponent))
    if mantissa >= 10 ** DIGITS:
        mantissa, exponent = round(Fraction(mantissa, 10)), exponent + 1
    digits = str(mantissa)
    return f"{sign}{digits[0]}.{digits[1:]}e{exponent}"


def write(rows: int, ratio: Fraction) -> Path:
    shape = mesh(rows, rows, ratio)
    network = shape.network()
    g0, tau = network.elmore_scale(shape.driver)
    scaled = network.scaled(g0, tau)

    commit = report.commit(Path("tests/cases/nets"))

    # reduce on Fraction coefficients in production mode
    print(f"reducing {shape.name} on Fraction coefficients", flush=True)
    start = time.process_time()
    arithmetic = Arithmetic(Fraction)
    reduction = reduce(scaled, arithmetic, partition.bisect(scaled.graph(), scaled.ports))
    transfers = reduction.transfer(shape.driver, shape.sinks)
    seconds = time.process_time() - start

    record = {
        "written_by": "tests/cases/nets/write_mesh_moments.py",
        "commit": commit,
        "case": shape.name,
        "variable": "s times the Elmore scale of Network.elmore_scale at the driver",
        "cpu_seconds": round(seconds, 1),
        "moments": {transfer.sink: [decimal(value) for value in moments(arithmetic, transfer, ORDER)]
                    for transfer in transfers},
    }
    path = CASES / f"{shape.name}_moments.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path.name} after {seconds:.0f} CPU s", flush=True)
    return path


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the Fraction moments of one mesh.")
    parser.add_argument("--rows", type=int, default=32)
    parser.add_argument("--ratio", type=Fraction, required=True)
    args = parser.parse_args()

    # name the commit from the repository root, whatever folder the script is started in
    os.chdir(ROOT)
    write(args.rows, args.ratio)


if __name__ == "__main__":
    main()
