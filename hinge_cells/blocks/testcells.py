from hinge_cells.circuit import Circuit, Device, Row
from hinge_cells.primitives import caparray, mirror, pair


def mos_ring(kind):
    name = f"{kind}_ring"
    device = Device("M1", kind, {"d": "d", "g": "g", "s": "s", "b": "b"}, w=2.0, l=0.5, fingers=2)
    return Circuit(name, ["d", "g", "s", "b"], [device], [Row(["M1"], ring="b")])


def mim_unit():
    device = Device("C1", "mim", {"top": "top", "bot": "bot"}, w=10.0, l=10.0)
    return Circuit("mim_unit", ["top", "bot"], [device], [Row(["C1"])])


def pair_cell(kind):
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", kind, 1.0, 0.5, 2, nets)
    return Circuit(f"pair_{kind}", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])


def mirror_cell(kind, ratios=(1, 4)):
    nets = {f"d{index}": f"d{index}" for index in range(len(ratios))} | {"g": "g", "s": "s", "b": "b"}
    devices, group = mirror.describe("M", kind, 2.0, 1.0, 2, list(ratios), nets)
    name = f"mirror_{kind}_{''.join(str(ratio) for ratio in ratios)}"
    return Circuit(name, list(nets), devices, [Row(["M"], ring="b")], [group])


def caps_cell(name, counts):
    nets = {f"t{index}": f"t{index}" for index in range(len(counts))} | {"bot": "bot"}
    devices, group = caparray.describe("C", caparray.UNIT_SIDE, list(counts), nets)
    return Circuit(name, list(nets), devices, [Row(["C"])], [group])


def matched_cells():
    return [pair_cell("nmos"), pair_cell("pmos"), mirror_cell("nmos"), caps_cell("caps_11", (2, 2)),
            caps_cell("caps_124", (1, 2, 4))]


def all_cells():
    return [mos_ring("nmos"), mos_ring("pmos"), mim_unit()]


MOS_SIZES = [(0.42, 0.15, 1), (0.42, 0.15, 4), (0.5, 4.0, 1), (1.0, 1.0, 5), (3.0, 0.25, 3)]
MIM_SIZES = [(1.15, 1.15), (2.0, 5.0), (4.35, 4.35)]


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
