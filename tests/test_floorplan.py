import collections
import json

import klayout.db as db
import pytest

from hinge_cells import kits, layout, layoutcheck
from hinge_cells.circuit import Circuit, Device, Floorplan, Row
from hinge_cells.draw import DrawError
from hinge_cells.layoutcheck import Drawn
from hinge_cells.primitives import mirror

KIT = kits.get("sky130")


def mos(name, kind, d, g, s, w=0.42, l=0.15, fingers=1, multiplier=1):
    body = "vss" if kind == "nmos" else "vdd"
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": body}, w, l, fingers, multiplier)


def small(tiers=None):
    """An inverter, a stage with two parallel devices, a diode mirror with its
    source on the ring, and a plate, in three tiers."""
    devices = [mos("N1", "nmos", "y", "a", "vss"), mos("P1", "pmos", "y", "a", "vdd", w=0.84),
               mos("N2", "nmos", "b", "y", "vss", w=1.0, l=0.5, fingers=2, multiplier=2),
               Device("C1", "mim", {"top": "y", "bot": "vss"}, 4.0, 4.0)]
    units, group = mirror.describe("M", "nmos", 1.0, 1.0, 2, [1, 2], {"d0": "m0", "d1": "b", "g": "m0", "s": "vss",
                                                                       "b": "vss"})
    rows = [Row(["M"], ring="vss"), Row(["N1", "N2"], ring="vss", name="nmos"), Row(["P1"], ring="vdd", name="pmos"),
            Row(["C1"])]
    plan = Floorplan(tiers or [["M", "nmos"], ["C1"], ["pmos"]], spacing=1.5, substrate="vss", supply="vdd",
                     probes=["m0"])
    return Circuit("small", ["a", "y", "b", "vdd", "vss"], devices + units, rows, [group], plan)


@pytest.fixture(scope="module")
def built():
    circuit = small()
    drawn = layout.build(circuit, KIT)
    return circuit, drawn, Drawn(drawn, drawn.top_cell(), KIT)


def test_every_terminal_is_on_its_net(built):
    circuit, _, drawn = built
    names = {drawn.named(net): net for net in ("a", "y", "b", "vdd", "vss", "m0")}
    assert None not in names and len(names) == 6
    mos_units, _ = drawn.mos_units()
    found = collections.Counter((names[unit.nets["g"]], tuple(sorted(names[net] for net in unit.nets["sd"])))
                                for unit in mos_units)
    expected = collections.Counter({("a", ("vss", "y")): 1, ("a", ("vdd", "y")): 1, ("y", ("b", "vss")): 4,
                                    ("m0", ("m0", "vss")): 2, ("m0", ("b", "vss")): 4, ("vss", ("vss",)): 2})
    assert found == expected
    plates = drawn.mim_units()
    assert [(names[plate.nets["top"]], names[plate.nets["bot"]]) for plate in plates] == [("y", "vss")]


def test_ports_are_pins_and_probes_are_named(built):
    circuit, built_layout, _ = built
    texts = set()
    for metal, (layer, datatype) in KIT.labels.items():
        index = built_layout.find_layer(layer, datatype)
        if index is not None:
            texts |= {text.string for text in db.Texts(built_layout.top_cell().shapes(index)).each()}
    assert texts == {"a", "y", "b", "vdd", "vss", "m0"}


def test_routing_layers_keep_their_width_and_space(built):
    _, built_layout, _ = built
    top = built_layout.top_cell()
    for name in ("met1", *KIT.routing):
        region = db.Region(top.begin_shapes_rec(built_layout.layer(*KIT.layer(name)))).merged()
        assert region.space_check(KIT.rule(f"{name}.space")).is_empty(), name
        assert region.width_check(KIT.rule(f"{name}.width")).is_empty(), name


def test_a_row_left_out_of_the_floorplan_fails():
    with pytest.raises(DrawError, match="not in the floorplan"):
        layout.build(small([["M", "nmos"], ["C1"]]), KIT)


def test_the_match_file_gives_each_group_its_place(built):
    circuit, built_layout, _ = built
    intent = json.loads(layout.match_text(circuit, KIT, built_layout))
    (group,) = intent["groups"]
    left, bottom, right, top = group["region"]
    instance = next(inst for inst in built_layout.top_cell().each_inst()
                    if built_layout.cell(inst.cell_index).name == "small_M")
    assert db.Box(left, bottom, right, top) == instance.bbox()


@pytest.mark.parametrize("placed", [True, False])
def test_a_loose_device_on_a_member_net_is_left_to_the_row_by_its_place(tmp_path, built, placed):
    circuit, built_layout, _ = built
    intent = json.loads(layout.match_text(circuit, KIT, built_layout))
    if not placed:
        # N2 drains into b, a member of M, and lies outside M's row
        del intent["groups"][0]["region"]
    gds = tmp_path / "small.gds"
    built_layout.write(str(gds))
    path = tmp_path / "small.match.json"
    path.write_text(json.dumps(intent))
    assert layoutcheck.check(gds, path).passed == placed
