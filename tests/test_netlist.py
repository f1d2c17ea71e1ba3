from pathlib import Path

import pytest

from hinge_cells import kits, netlist
from hinge_cells.blocks import testcells
from hinge_cells.circuit import Circuit, Device, Row

CASES = Path(__file__).parent / "cases" / "netlists"


HAND_WRITTEN = testcells.all_cells() + [testcells.pair_cell("nmos"), testcells.mirror_cell("nmos")]


@pytest.mark.parametrize("circuit", HAND_WRITTEN, ids=lambda circuit: circuit.name)
def test_against_hand_written(circuit, tmp_path):
    path = tmp_path / f"{circuit.name}.spice"
    body = netlist.write(circuit, kits.get("sky130"), path)
    assert path.read_text() == (CASES / f"{circuit.name}.spice").read_text()
    assert body == path.read_text() == netlist.write(circuit, kits.get("sky130"))


def test_multiplier_is_written():
    device = Device("M7", "pmos", {"d": "o", "g": "i", "s": "vdd", "b": "vdd"}, w=1.0, l=0.15, fingers=3, multiplier=2)
    line = netlist.device_line(device, kits.get("sky130"))
    assert line == "XM7 o i vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=3 m=2"


def test_width_under_the_minimum_is_refused(tmp_path):
    device = Device("M1", "nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, w=0.3, l=0.5)
    circuit = Circuit("small", ["d", "g", "s", "b"], [device], [Row(["M1"], ring="b")])
    with pytest.raises(kits.KitError, match="under the sky130 minimum"):
        netlist.write(circuit, kits.get("sky130"), tmp_path / "small.spice")
    assert not (tmp_path / "small.spice").exists()


def test_sg13g2_sizes_carry_the_unit():
    kit = kits.get("sg13g2")
    [nmos] = testcells.mos_ring("nmos").devices
    [cap] = testcells.mim_unit().devices
    assert netlist.device_line(nmos, kit) == "XM1 d g s b sg13_lv_nmos w=4u l=0.5u ng=2"
    assert netlist.device_line(cap, kit) == "XC1 top bot cap_cmim w=10u l=10u"
