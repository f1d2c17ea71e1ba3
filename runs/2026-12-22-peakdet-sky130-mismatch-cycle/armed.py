import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def us(value):
    return f"{value:g}u"


def swap(text, pattern, new, count):
    text, found = re.subn(pattern, new, text, flags=re.S)
    if found != count:
        sys.exit(f"mc.sp: {pattern} found {found} times, not {count}")
    return text


def deck(wait):
    cycle = wait + 5
    rst, wr, rd = ["0 {vdd}"], ["0 0"], ["0 0"]
    for k in range(3):
        t = k * cycle
        if k:
            rst.append(f"{us(t)} 0 {us(t + 0.01)} {{vdd}}")
        rst.append(f"{us(t + 1)} {{vdd}} {us(t + 1.01)} 0")
        wr.append(f"{us(t + 1.05)} 0 {us(t + 1.06)} {{vdd}} {us(t + wait + 3.55)} {{vdd}} "
                  f"{us(t + wait + 3.56)} 0")
        rd.append(f"{us(t + wait + 3.6)} 0 {us(t + wait + 3.61)} {{vdd}} {us(t + wait + 4.95)} {{vdd}} "
                  f"{us(t + wait + 4.96)} 0")
    text = (ROOT / "benches" / "peakdet" / "mc.sp").read_text()
    lines = text.splitlines()
    title = f"* written by armed.py: the mc deck with a {wait:g} us armed wait, {cycle:g} us a pulse"
    body = "\n".join(lines[1:])
    for name, points in (("vreset rst", rst), ("vwrite wr", wr), ("vread rd", rd)):
        body = swap(body, rf"{name} 0 pwl\(.*?\)\n", f"{name} 0 pwl({' '.join(points)})\n", 1)
    for k, old in enumerate(["11.05u", "26.05u", "41.05u"]):
        body = swap(body, rf"timeoffset={old}\b", f"timeoffset={us(k * cycle + 1.05 + wait)}", 1)
    for k, old in enumerate(["14.9u", "29.9u", "44.9u"]):
        body = swap(body, rf"at={old}\b", f"at={us(k * cycle + wait + 4.9)}", 2)
    body = swap(body, r"tran 10n 45u 0 5n", f"tran 10n {us(3 * cycle)} 0 5n", 1)
    return title + "\n" + body + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 armed.py WAIT_US > DECK")
    sys.stdout.write(deck(float(sys.argv[1])))
