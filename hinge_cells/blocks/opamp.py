from hinge_cells.circuit import Device
from hinge_cells.primitives import mirror, pair


def mos(name, kind, d, g, s, unit, count=1):
    body = "vss" if kind == "nmos" else "vdd"
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": body}, unit.w, unit.l, unit.fingers, count)


def describe(prefix, sizes, nets):
    """Devices and match groups of the folded-cascode op-amp with complementary
    input pairs and its class-A output stage. nets maps p, n, x (first-stage
    output), gate (output-stage gate), out, enable (gate of the nulling
    device), source_enable (gate of the switch in series with the output
    source, low to conduct), vbp, vcp, vcn and ibias; internal nets take the
    prefix."""
    units = sizes.units
    node = lambda part: f"{prefix.lower()}{part}"
    p, n, x, gate = nets["p"], nets["n"], nets["x"], nets["gate"]
    top_left, top_right = node("ftl"), node("ftr")
    bottom_left, bottom_right = node("fbl"), node("fbr")
    left, tail_n, tail_p = node("xl"), node("tn"), node("tp")

    # input pairs, side a on p
    def input_pair(name, kind, unit, drains, source, body):
        return pair.describe(f"{prefix}{name}", kind, unit.w, unit.l, unit.fingers,
                             {"da": drains[1], "db": drains[0], "ga": p, "gb": n, "s": source, "b": body},
                             units=sizes.counts["input"])

    pair_n, group_n = input_pair("IN", "nmos", units["input_n"], (top_left, top_right), tail_n, "vss")
    pair_p, group_p = input_pair("IP", "pmos", units["input_p"], (bottom_left, bottom_right), tail_p, "vdd")

    # folding sources, pmos tail and output source on vbp
    bias_p = units["bias_p"]
    sources, group_sources = mirror.describe(
        f"{prefix}MP", "pmos", bias_p.w, bias_p.l, bias_p.fingers,
        [sizes.top_units, sizes.top_units, sizes.tail_p_units, sizes.output_units],
        {"d0": top_left, "d1": top_right, "d2": tail_p, "d3": node("os"), "g": nets["vbp"], "s": "vdd",
         "b": "vdd"})
    bias_n = units["bias_n"]
    fold, group_fold = mirror.describe(
        f"{prefix}MF", "nmos", bias_n.w, bias_n.l, bias_n.fingers, [sizes.fold_units, sizes.fold_units],
        {"d0": bottom_left, "d1": bottom_right, "g": left, "s": "vss", "b": "vss"})

    plain = [
        mos(f"{prefix}NT", "nmos", tail_n, nets["ibias"], "vss", bias_n, sizes.tail_units),
        mos(f"{prefix}PC1", "pmos", left, nets["vcp"], top_left, units["cascode_p"]),
        mos(f"{prefix}PC2", "pmos", x, nets["vcp"], top_right, units["cascode_p"]),
        mos(f"{prefix}NC1", "nmos", left, nets["vcn"], bottom_left, units["cascode_n"]),
        mos(f"{prefix}NC2", "nmos", x, nets["vcn"], bottom_right, units["cascode_n"]),
        mos(f"{prefix}NO", "nmos", nets["out"], gate, "vss", units["output"]),
        mos(f"{prefix}PO", "pmos", nets["out"], nets["source_enable"], node("os"), units["switch_p"]),
        mos(f"{prefix}NZ", "nmos", gate, nets["enable"], node("nz"), units["nulling"]),
    ]
    side = sizes.miller_side
    miller = Device(f"{prefix}CC", "mim", {"top": node("nz"), "bot": nets["out"]}, side, side)
    return pair_n + pair_p + sources + fold + plain + [miller], [group_n, group_p, group_sources, group_fold]
