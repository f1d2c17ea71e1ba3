import re
import sys

TERMINALS = {"cap_cmim": ("top", "bot")}
MOS_TERMINALS = ("d", "g", "s", "b")


def split(text, net="ch"):
    """The peakdet subcircuit as peakdet_split, with net as a port and each
    device terminal on net joined to it through its own 0 V source."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.startswith(".subckt peakdet ")]
    if len(heads) != 1:
        sys.exit(f"expected one .subckt peakdet line, found {len(heads)}")
    out = ["* peakdet_split, written by split.py from cells.spice: "
           f"every device terminal on {net} has its own 0 V source from {net}"]
    sensed = 0
    for index, line in enumerate(lines):
        if index == 0 and line.startswith("*"):
            continue
        if index == heads[0]:
            out.append(line.replace(".subckt peakdet ", ".subckt peakdet_split ", 1) + f" {net}")
            continue
        fields = line.split()
        if not fields or not fields[0].startswith("X") or net not in fields[1:]:
            out.append(line)
            continue
        model = next((field for field in fields[1:] if field.startswith(("sg13_", "cap_"))), None)
        if model is None:
            sys.exit(f"no model on the line of {fields[0]}")
        pins = fields[1:fields.index(model)]
        names = TERMINALS.get(model, MOS_TERMINALS)
        if len(pins) != len(names):
            sys.exit(f"{fields[0]} has {len(pins)} pins, not {len(names)}")
        for position, (pin, name) in enumerate(zip(pins, names), 1):
            if pin != net:
                continue
            tap = f"{net}_{fields[0][1:].lower()}_{name}"
            fields[position] = tap
            out.append(f"V{fields[0][1:]}_{name.upper()} {net} {tap} 0")
            sensed += 1
        out.append(" ".join(fields))
    if not sensed:
        sys.exit(f"no device terminal on {net}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: split.py CELLS")
    with open(sys.argv[1]) as handle:
        sys.stdout.write(split(handle.read()))
