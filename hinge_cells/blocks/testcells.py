from hinge_cells.circuit import Circuit, Device, Row


def mos_ring(kind):
    name = f"{kind}_ring"
    device = Device("M1", kind, {"d": "d", "g": "g", "s": "s", "b": "b"}, w=2.0, l=0.5, fingers=2)
    return Circuit(name, ["d", "g", "s", "b"], [device], [Row(["M1"], ring="b")])


def mim_unit():
    device = Device("C1", "mim", {"top": "top", "bot": "bot"}, w=10.0, l=10.0)
    return Circuit("mim_unit", ["top", "bot"], [device], [Row(["C1"])])


def all_cells():
    return [mos_ring("nmos"), mos_ring("pmos"), mim_unit()]


MOS_SIZES = [(0.42, 0.15, 1), (0.42, 0.15, 4), (0.5, 4.0, 1), (1.0, 1.0, 5), (3.0, 0.25, 3)]
MIM_SIZES = [(1.0, 1.0), (2.0, 5.0), (4.35, 4.35)]


def size_name(kind, w, l, fingers=None):
    text = f"{kind}_w{round(w * 1000)}_l{round(l * 1000)}"
    return text if fingers is None else f"{text}_f{fingers}"


def size_cells():
    cells = []
    for kind in ("nmos", "pmos"):
        for w, l, fingers in MOS_SIZES:
            device = Device("M1", kind, {"d": "d", "g": "g", "s": "s", "b": "b"}, w=w, l=l, fingers=fingers)
            cells.append(Circuit(size_name(kind, w, l, fingers), ["d", "g", "s", "b"], [device], [Row(["M1"], ring="b")]))
    for w, l in MIM_SIZES:
        device = Device("C1", "mim", {"top": "top", "bot": "bot"}, w=w, l=l)
        cells.append(Circuit(size_name("mim", w, l), ["top", "bot"], [device], [Row(["C1"])]))
    return cells
