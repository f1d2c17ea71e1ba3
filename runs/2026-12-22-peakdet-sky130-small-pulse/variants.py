import re
import sys
from pathlib import Path


def matches(line, pattern):
    drain, gate, source = line.split()[1:4]
    return any(all(want is None or want == have for want, have in zip(pattern, order))
               for order in ((drain, gate, source), (source, gate, drain)))


def scale(lines, pattern, w=1.0, l=1.0, expect=None):
    """w and l of every MOS device whose drain, gate and source match, either way round."""
    out, hits = [], 0
    for line in lines:
        if line.startswith("X") and "sky130_fd_pr__" in line and "cap_mim" not in line and matches(line, pattern):
            hits += 1
            line = re.sub(r"\bw=([0-9.]+)", lambda m: f"w={float(m.group(1)) * w:g}", line)
            line = re.sub(r"\bl=([0-9.]+)", lambda m: f"l={float(m.group(1)) * l:g}", line)
        out.append(line)
    if expect is not None and hits != expect:
        sys.exit(f"{pattern}: {hits} devices, not {expect}")
    return out


def lead(lines, element):
    """CH's bottom plate to chb, and element from chb to vss."""
    out, hits = [], 0
    for line in lines:
        if re.match(r"X\S+ ch vss sky130_fd_pr__cap_mim_m3_1 l=22.365", line):
            hits += 1
            out += [element, line.replace(" ch vss ", " ch chb ")]
        else:
            out.append(line)
    if hits != 1:
        sys.exit(f"CH found {hits} times")
    return out


BLEED, SINK, MD, MN, MDN = ("md", "vbp", "vdd"), ("xs", "ibias", "vss"), ("md", "md", "ks"), ("md", "dn", "lift"), \
    ("dn", "dn", "lift")
VARIANTS = {
    "lead_2k5": lambda lines: lead(lines, "RZ chb 0 2.5k"),
    "lead_5k": lambda lines: lead(lines, "RZ chb 0 5k"),
    "lead_10k": lambda lines: lead(lines, "RZ chb 0 10k"),
    "lead_30k": lambda lines: lead(lines, "RZ chb 0 30k"),
    "lead_nmos": lambda lines: lead(lines, "XRZ chb vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 "
                                           "ps=1.37 w=0.42 l=4"),
    "bleed_250n": lambda lines: scale(scale(lines, BLEED, l=2, expect=2), SINK, l=2, expect=2),
    "bleed_area": lambda lines: scale(scale(lines, BLEED, w=2, l=2, expect=2), SINK, w=2, l=2, expect=2),
    "mirror_area": lambda lines: scale(scale(lines, MN, w=2, l=2, expect=4), MDN, w=2, l=2, expect=4),
    "k_2": lambda lines: scale(lines, MD, w=0.5, expect=4),
    "k_half": lambda lines: scale(scale(scale(lines, MD, w=2, expect=4), MN, w=2, expect=4), BLEED, w=2, expect=2),
    "k_half_sink": lambda lines: scale(scale(scale(lines, MD, w=2, expect=4), MN, w=2, expect=4), SINK, w=0.5,
                                       expect=2),
}


def shared_sink(lines):
    """The read sink on X in both phases, the bleed at 250 nA, and a 250 nA sink on X in read."""
    lines = [re.sub(r"^(X\S+) x rd xs vss", r"\1 x vdd xs vss", line) for line in lines]
    lines = scale(lines, BLEED, w=0.5, expect=2)
    return lines + ["XE1 x rd xe vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15",
                    "XE2 xe ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=0.5 l=2",
                    "XE3 xe ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=0.5 l=2"]


VARIANTS["shared_sink"] = shared_sink


def without(lines, net, others):
    """The netlist less the wiring capacitors between net and each of others (all of them when empty)."""
    out, found = [], set()
    for line in lines:
        nodes = line.split()[1:3] if line.startswith("C") else []
        if net in nodes and (not others or set(nodes) & set(others)):
            found |= set(nodes) - {net}
            continue
        out.append(line)
    if not found or set(others) - found:
        sys.exit(f"no capacitor between {net} and {' '.join(sorted(set(others) - found)) or 'any net'}")
    return out


VARIANTS["md_opamp"] = lambda lines: without(lines, "md", ["aftl", "aftr", "anz", "atp", "afbr", "afbl", "atn"])
VARIANTS["md_bias"] = lambda lines: without(lines, "md", ["vbp", "release", "vcp", "fv", "lift", "dn"])
VARIANTS["md_supply"] = lambda lines: without(lines, "md", ["vdd", "vss"])
VARIANTS["md_wiring"] = lambda lines: without(lines, "md", [])

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: python3 variants.py NETLIST DIR, writes DIR/NAME.spice for {' '.join(VARIANTS)}")
    base = Path(sys.argv[1]).read_text().rstrip("\n").split("\n")
    if not base[-1].startswith(".ends"):
        sys.exit("the netlist must end in .ends")
    for name, make in VARIANTS.items():
        Path(sys.argv[2], f"{name}.spice").write_text("\n".join(make(base[:-1]) + base[-1:]) + "\n")
