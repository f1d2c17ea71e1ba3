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


def canonical(text, kit):
    """Netlist text with the kit's model names, parameter names and size unit
    replaced by the description's own words."""
    kinds = {model: kind for kind, model in kit.models.items()}
    names = {name.lower(): key for key, name in kit.parameters.items()}
    lines = []
    for line in text.splitlines()[1:]:
        words = []
        for word in line.split():
            if word in kinds:
                word = kinds[word]
            elif "=" in word:
                name, value = word.split("=")
                if kit.size_unit and value.endswith(kit.size_unit):
                    value = value.removesuffix(kit.size_unit)
                word = f"{names[name.lower()]}={value}"
            words.append(word)
        lines.append(" ".join(words))
    return lines


@pytest.mark.parametrize("circuit", testcells.all_cells() + testcells.size_cells() + testcells.matched_cells(),
                         ids=lambda circuit: circuit.name)
def test_one_description_two_kits(circuit):
    sky130, sg13g2 = kits.get("sky130"), kits.get("sg13g2")
    first = netlist.write(circuit, sky130)
    second = netlist.write(circuit, sg13g2)
    assert canonical(first, sky130) == canonical(second, sg13g2)
    assert first != second
    models = set(sky130.models.values()) | set(sg13g2.models.values())
    names = {name.lower() for kit in (sky130, sg13g2) for name in kit.parameters.values()}
    body = [set(" ".join(text.splitlines()[1:]).split()) for text in (first, second)]
    for word in body[0] ^ body[1]:
        assert word in models or word.split("=")[0].lower() in names, word


def test_canonical_form_sees_a_size_change():
    circuit = testcells.pair_cell("nmos")
    sky130, sg13g2 = kits.get("sky130"), kits.get("sg13g2")
    changed = netlist.write(circuit, sg13g2).replace("l=0.5u", "l=0.55u", 1)
    assert canonical(netlist.write(circuit, sky130), sky130) != canonical(changed, sg13g2)
