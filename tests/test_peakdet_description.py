import pytest

from hinge_cells import kits, netlist
from hinge_cells.blocks import peakdet
from hinge_cells.design import peakdet as design

CIRCUIT = peakdet.describe("sky130")
KIT = kits.get("sky130")


def test_ports_and_hold_node():
    assert CIRCUIT.ports == ["vdd", "vss", "in", "out", "ibias", "vrst", "wr", "rd", "rst"]
    assert "ch" in CIRCUIT.nets()


def test_netlist_holds_only_kit_devices():
    lines = [line.split() for line in netlist.text(CIRCUIT, KIT).splitlines() if line.startswith("X")]
    assert len(lines) == len(CIRCUIT.devices)
    models = {next(word for word in words if "=" not in word and word.startswith("sky130_")) for words in lines}
    assert models <= set(KIT.models.values())
    assert all(words[0][0] == "X" for words in lines)


def test_input_pairs_sit_on_the_hold_node():
    for name in ("AIN", "AIP"):
        group = CIRCUIT.group(name)
        assert "ch" in group.members and len(group.members["ch"]) == design.size("sky130").counts["input"]


def test_write_mirror_ratio_is_k():
    group = CIRCUIT.group("K")
    assert len(group.members["m1d"]) == design.size("sky130").k * len(group.members["md"])


def test_devices_on_the_hold_node_in_read_are_stacked_on_out():
    on_ch = [device for device in CIRCUIT.devices if "ch" in device.nets.values()
             and device.kind != "mim" and device.nets.get("g") != "ch"]
    outer = {"S1BP": "mid", "S1BN": "mid", "R1": "midr"}
    for device in on_ch:
        other = {net for terminal, net in device.nets.items() if terminal in ("d", "s")} - {"ch"}
        assert other <= {"mid", "midr"} or other == set(), device.name
    for name, middle in outer.items():
        assert middle in CIRCUIT.device(name).nets.values()
        ties = [device for device in CIRCUIT.devices if {middle, "out"} <= set(device.nets.values())]
        assert {device.kind for device in ties} == {"nmos", "pmos"}


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError):
        peakdet.describe("nokit")
