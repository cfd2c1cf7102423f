# The committed test nets through the SPEF and partition readers

import tomllib
from pathlib import Path

import pytest

from ivory_span.parasitics import nodal, partition, spef
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import Reduction

CASES = Path(__file__).resolve().parents[1] / "cases" / "nets"
INDEX = tomllib.loads((CASES / "cases.toml").read_text())


@pytest.mark.parametrize("case", INDEX["case"], ids=[case["name"] for case in INDEX["case"]])
def test_every_case_reads_into_one_network_with_unit_dc_gain(case):
    parasitics = spef.read(CASES / case["spef"])
    drivers = {driver["pin"]: driver["ohms"] for driver in case["driver"]}
    network = nodal.network(parasitics, case["nets"], drivers)
    blocks = nodal.blocks(parasitics, network, partition.read(CASES / case["partition"]), case["nets"], drivers,
                          CASES / case["partition"])
    scaled = network.scaled(*network.elmore_scale(nodal.source(case["driver"][0]["pin"]))).converted(float)
    reduction = Reduction(scaled, Arithmetic(float)).run(blocks)
    sources = {nodal.source(pin) for pin in drivers}
    sinks = [port for port in network.ports if port not in sources]
    for driver in case["driver"]:
        for transfer in reduction.transfer(nodal.source(driver["pin"]), sinks):
            own = transfer.sink in driver["train"] + driver["held_out"]
            gain = float(transfer.numerator[0])
            print(f"{case['name']} {driver['pin']}->{transfer.sink}: H(0) = {gain:.12f}", flush=True)
            assert gain == pytest.approx(1.0 if own else 0.0, abs=1e-9)


@pytest.mark.parametrize("broken", INDEX["broken"], ids=[broken["name"] for broken in INDEX["broken"]])
def test_the_spef_with_one_resistor_dropped_names_file_net_and_node(broken):
    parasitics = spef.read(CASES / broken["spef"])
    drivers = {connection.pin: 100 for connection in parasitics.nets[broken["net"]].drivers}
    with pytest.raises(nodal.NodalError) as caught:
        nodal.network(parasitics, [broken["net"]], drivers)
    message = str(caught.value)
    print(message)
    assert broken["spef"] in message
    assert f"net {broken['net']}" in message
    assert f"node {broken['node']} " in message
