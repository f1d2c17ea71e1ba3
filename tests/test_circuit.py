import pytest

from hinge_cells.blocks import testcells
from hinge_cells.circuit import Circuit, CircuitError, Device, Row


def nfet(**change):
    values = dict(name="M1", kind="nmos", nets={"d": "d", "g": "g", "s": "s", "b": "b"}, w=2.0, l=0.5, fingers=2)
    values.update(change)
    return Device(**values)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_test_cell(kind):
    circuit = testcells.mos_ring(kind)
    assert circuit.name == f"{kind}_ring"
    assert circuit.ports == ["d", "g", "s", "b"]
    assert len(circuit.devices) == 1
    device = circuit.devices[0]
    assert device.kind == kind
    assert device.nets == {"d": "d", "g": "g", "s": "s", "b": "b"}
    assert (device.w, device.l, device.fingers) == (2.0, 0.5, 2)
    assert circuit.rows[0].ring == "b"


def test_mim_test_cell():
    circuit = testcells.mim_unit()
    assert circuit.ports == ["top", "bot"]
    [device] = circuit.devices
    assert device.kind == "mim"
    assert device.nets == {"top": "top", "bot": "bot"}
    assert (device.w, device.l) == (10.0, 10.0)
    assert circuit.rows[0].ring == ""


@pytest.mark.parametrize("change, words", [
    ({"w": -2.0}, "width must be a positive"),
    ({"w": 0}, "width must be a positive"),
    ({"l": "0.5"}, "length must be a positive"),
    ({"fingers": 0}, "fingers must be a whole number"),
    ({"fingers": 1.5}, "fingers must be a whole number"),
    ({"multiplier": 0}, "multiplier must be a whole number"),
    ({"kind": "bjt"}, "unknown device kind"),
    ({"nets": {"d": "d", "g": "g", "s": "s"}}, "needs the terminals"),
])
def test_garbled_device(change, words):
    with pytest.raises(CircuitError, match=words):
        nfet(**change)


def test_garbled_circuit():
    with pytest.raises(CircuitError, match="reach no device"):
        Circuit("x", ["d", "vdd"], [nfet()], [Row(["M1"], ring="b")])
    with pytest.raises(CircuitError, match="exactly one row"):
        Circuit("x", ["d"], [nfet()], [])
    with pytest.raises(CircuitError, match="names repeat"):
        Circuit("x", ["d"], [nfet(), nfet()], [Row(["M1", "M1"], ring="b")])
    with pytest.raises(CircuitError, match="ring net"):
        Circuit("x", ["d"], [nfet(nets={"d": "d", "g": "g", "s": "s", "b": "sub"})], [Row(["M1"], ring="b")])
    with pytest.raises(CircuitError, match="body of M1"):
        Circuit("x", ["d"], [nfet(nets={"d": "d", "g": "g", "s": "b", "b": "sub"})], [Row(["M1"], ring="b")])
