import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "sg13g2" / "spice" / "peakdet.spice"
KIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
SUBCKT = ".subckt peakdet vdd vss in out ibias vrst wr rd rst"
THERMAL = 1.380649e-23 / 1.602176634e-19
K = 2
WRITE_CURRENT = 5.91e-6
SWEEP = (-1e-6, 12e-6, 0.01e-6)

SPICEINIT = "".join(line + "\n" for line in [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    *(f"osdi {KIT}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")),
])


class FactsError(Exception):
    pass


def thermal_voltage(temperature):
    return THERMAL * (temperature + 273.15)


def label(corner, temperature):
    return f"{corner}_{'m' if temperature < 0 else ''}{abs(temperature):g}"


def deck(title, corner, temperature, body, control, block=False):
    lines = [f"* {title}, {corner} {temperature:g} C",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{corner}"]
    if block:
        lines += [f".lib {KIT}/models/cornerCAP.lib cap_typ", ".include peakdet.spice"]
    lines += [".option gmin=1e-15", f".temp {temperature:g}", "", *body, "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device(kind, name):
    return f"@n.x{name}.nsg13_lv_{kind}"


def block_device(kind, name):
    return f"@n.xdut.x{name}.nsg13_lv_{kind}"


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))

    def run(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=self.environment,
                                    capture_output=True, text=True, timeout=900)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FactsError(f"{name}: ngspice did not run ({error})") from error
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise FactsError(f"{name}: ngspice returned {result.returncode}, see {name}.log")
        return log

    def values(self, name, text, names):
        found = dict(re.findall(r"^(\w+) = (\S+)\s*$", self.run(name, text), re.M))
        values = {}
        for key in names:
            if key not in found:
                raise FactsError(f"{name}: ngspice printed no {key}, see {name}.log")
            values[key] = finite(found[key], f"{name}: {key}")
        return values

    def table(self, name, text, data, names):
        self.run(name, text)
        path = self.folder / data
        if not path.exists():
            raise FactsError(f"{name}: ngspice wrote no {data}, see {name}.log")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if not rows or rows[0][1:] != names:
            raise FactsError(f"{name}: {data} does not hold the columns {' '.join(names)}")
        columns = list(zip(*[[finite(cell, f"{name}: {data}") for cell in row] for row in rows[1:]]))
        count = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
        if len(columns) != len(names) + 1 or len(columns[0]) != count:
            raise FactsError(f"{name}: {data} holds {len(rows) - 1} of {count} sweep points")
        return dict(zip(names, columns[1:]))


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FactsError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FactsError(f"{what}: {text!r} is not finite")
    return value


def positive(values, *names):
    for name in names:
        if values[name] <= 0:
            raise FactsError(f"{name} is {values[name]:.4g}, expected above zero")
    return values


def block_netlist(folder):
    if not NETLIST.exists():
        raise FactsError(f"{NETLIST} is missing, run make first")
    text = NETLIST.read_text()
    lines = text.splitlines()
    if lines.count(SUBCKT) != 1:
        raise FactsError(f"{NETLIST} has no line {SUBCKT!r}")

    # ch and x become ports so that sources can hold or feed them
    lines[lines.index(SUBCKT)] = SUBCKT + " ch x"
    (folder / "peakdet.spice").write_text("\n".join(lines) + "\n")

    tail = [line for line in lines if line.split()[:1] == ["XANT"]]
    multiplier = re.search(r"\sm=(\d+)\b", tail[0]) if len(tail) == 1 else None
    if not multiplier or int(multiplier.group(1)) < 1:
        raise FactsError(f"{NETLIST} has no single XANT line with a multiplier m")
    return hashlib.sha256(text.encode()).hexdigest(), int(multiplier.group(1))


def bench(wr, rd, level):
    return ["vdd vdd 0 1.2", "iref vdd ibias 1u", "vrst vrst 0 0.15",
            f"vwr wr 0 {wr}", f"vrd rd 0 {rd}", "vrs rst 0 0",
            f"vin in 0 {level}", f"vch ch 0 {level}", "ix 0 x 0",
            "xdut vdd 0 in out ibias vrst wr rd rst ch x peakdet"]


def long_nmos(runner, corner, temperature):
    body = ["vdd vdd 0 1.2",
            "iweak vdd gw 5n", "xweak gw gw 0 0 sg13_lv_nmos w=1u l=2u ng=1",
            "istrong vdd gs 2u", "xstrong gs gs 0 0 sg13_lv_nmos w=1u l=2u ng=1"]
    control = ["op"]
    for name in ("weak", "strong"):
        control += [f"let {name}_id = {device('nmos', name)}[ids]", f"let {name}_gm = {device('nmos', name)}[gm]",
                    f"print {name}_id {name}_gm"]
    text = deck("long nmos 1/2 diodes at 10 nA and 4 uA a square", corner, temperature, body, control)
    values = positive(runner.values(f"long_{label(corner, temperature)}", text,
                                   ["weak_id", "weak_gm", "strong_id", "strong_gm"]),
                      "weak_id", "weak_gm", "strong_id", "strong_gm")
    thermal = thermal_voltage(temperature)
    slope = values["weak_id"] / (values["weak_gm"] * thermal)
    efficiency = values["strong_gm"] * slope * thermal / values["strong_id"]
    if not 0 < efficiency < 1:
        raise FactsError(f"gm n Ut / Id at 4 uA a square is {efficiency:.4g} at {corner} {temperature:g} C, outside (0, 1)")
    inversion = ((2 / efficiency - 1) ** 2 - 1) / 4
    return slope, inversion, values["strong_id"] / 0.5 / inversion


def pair_slope(runner, temperature, level):
    units = {"nmos": ("aina1", "aina2"), "pmos": ("aipa1", "aipa2")}
    conducting = "nmos" if level > 0.6 else "pmos"
    other = "pmos" if conducting == "nmos" else "nmos"
    control = ["op"]
    names = []
    for kind, (first, second) in units.items():
        control += [f"let {kind}_id = {block_device(kind, first)}[ids] + {block_device(kind, second)}[ids]",
                    f"let {kind}_gm = {block_device(kind, first)}[gm] + {block_device(kind, second)}[gm]",
                    f"print {kind}_id {kind}_gm"]
        names += [f"{kind}_id", f"{kind}_gm"]
    text = deck(f"input pairs in the read phase, ch and in at {level:g} V", "tt", temperature,
                bench(0, 1.2, level), control, block=True)
    values = runner.values(f"pair_{label('tt', temperature)}_{level * 1000:g}mv", text, names)
    positive(values, f"{conducting}_id", f"{conducting}_gm")
    slope = values[f"{conducting}_id"] / (values[f"{conducting}_gm"] * thermal_voltage(temperature))
    return conducting, slope, values[f"{other}_id"] / values[f"{conducting}_id"]


def off_current(runner):
    body = ["vdd vdd 0 1.2",
            "vdn dn 0 1.0", "xnoff dn 0 0 0 sg13_lv_nmos w=1u l=1u ng=1",
            "vdp dp 0 0.2", "xpoff dp vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=1",
            "vsl sl 0 0.2", "vdl dl 0 1.2", "xnlift dl 0 sl 0 sg13_lv_nmos w=1u l=1u ng=1"]
    control = ["op", "let nmos = -i(vdn)", "let pmos = i(vdp)", "let lifted = -i(vdl)", "print nmos pmos lifted"]
    text = deck("off current of 1/1 devices across 1.0 V", "ff", 85, body, control)
    return positive(runner.values("off_ff_85", text, ["nmos", "pmos", "lifted"]), "nmos", "pmos", "lifted")


def switch_conductance(runner):
    body = ["vdd vdd 0 1.2",
            "vsn sn 0 0.15", "vdn dn 0 0.16", "xnsw dn vdd sn 0 sg13_lv_nmos w=0.42u l=0.15u ng=1",
            "vsp sp 0 1.05", "vdp dp 0 1.04", "xpsw dp 0 sp vdd sg13_lv_pmos w=0.42u l=0.15u ng=1"]
    control = ["op", "let nmos = -i(vdn)", "let pmos = i(vdp)", "print nmos pmos"]
    text = deck("switch current with 10 mV across", "ss", -40, body, control)
    values = positive(runner.values("switch_ss_m40", text, ["nmos", "pmos"]), "nmos", "pmos")
    return {kind: values[kind] / 0.01 * 0.15 / 0.42 for kind in values}


def gate_voltages(runner, corner, temperature):
    body = ["vdd vdd 0 1.2",
            "ip gp 0 0.25u", "xpdiode gp gp vdd vdd sg13_lv_pmos w=1u l=1u ng=1",
            "in vdd gn 0.25u", "xndiode gn gn 0 0 sg13_lv_nmos w=1u l=1u ng=1"]
    control = ["op", "let vsg = 1.2 - v(gp)", "let vgs = v(gn)", "print vsg vgs"]
    text = deck("1/1 diodes at 0.25 uA", corner, temperature, body, control)
    return positive(runner.values(f"diode_{label(corner, temperature)}", text, ["vsg", "vgs"]), "vsg", "vgs")


def bias_unit(runner, corner, temperature, multiplier):
    # ids of the kit's device already includes the multiplier m
    control = ["op", f"let tail = {block_device('nmos', 'ant')}[ids]", "print tail"]
    text = deck("tail in the read phase, ch and in at 0.6 V", corner, temperature, bench(0, 1.2, 0.6), control, block=True)
    values = positive(runner.values(f"tail_{label(corner, temperature)}", text, ["tail"]), "tail")
    return values["tail"] / multiplier


def crossing(column, target):
    found = [index for index in range(len(column) - 1)
             if column[index] <= target < column[index + 1] or column[index] >= target > column[index + 1]]
    if len(found) != 1:
        raise FactsError(f"the current into ch passes {target:.4g} A {len(found)} times in the sweep, not once")
    low, high = column[found[0]], column[found[0] + 1]
    return found[0], (target - low) / (high - low)


def pair_mirror(runner, corner, level):
    # a sweep keeps device values only when they are saved before it runs
    control = ["save i(vch)"]
    terms = {"m1": ("kb1", "kb2", "kb3", "kb4"), "md": ("ka1", "ka2")}
    for units in terms.values():
        control.append("save " + " ".join(f"{block_device('pmos', unit)}[ids]" for unit in units))
    control += [f"dc ix {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}", "let ich = i(vch)"]
    for name, units in terms.items():
        control.append(f"let i{name} = " + " + ".join(f"abs({block_device('pmos', unit)}[ids])" for unit in units))
    data = f"mirror_{label(corner, 85)}_{level * 1000:g}mv.txt"
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {data} ich im1 imd"]
    text = deck(f"write mirrors, ch and in at {level:g} V, x fed by ix", corner, 85, bench(1.2, 0, level), control, block=True)
    columns = runner.table(f"mirror_{label(corner, 85)}_{level * 1000:g}mv", text, data, ["ich", "im1", "imd"])
    index, fraction = crossing(columns["ich"], WRITE_CURRENT)

    def at(name):
        return columns[name][index] + fraction * (columns[name][index + 1] - columns[name][index])

    if at("imd") <= 0:
        raise FactsError(f"Md carries no current where ch takes {WRITE_CURRENT:.4g} A")
    return at("im1") / at("imd") / K, at("imd")


def engineering(value, unit=""):
    if value == 0:
        return f"0 {unit}".strip()
    rounded = float(f"{value:.3g}")
    exponent = math.floor(math.log10(abs(rounded)) / 3) * 3 if unit else 0
    exponent = max(-15, min(exponent, 0))
    prefix = {0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f"}[exponent]
    mantissa = rounded / 10 ** exponent
    digits = max(0, 2 - math.floor(math.log10(abs(mantissa))))
    return f"{mantissa:.{digits}f} {prefix}{unit}".strip()


def measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    digest, multiplier = block_netlist(folder)
    runner = Runner(folder)
    rows = []

    # long nmos, slope factor and specific current
    for corner, temperature in (("tt", 27), ("ss", -40), ("ff", 85)):
        slope, inversion, specific = long_nmos(runner, corner, temperature)
        rows.append(("slope_factor", "nmos 1/2 at 10 nA a square", corner, temperature, engineering(slope)))
        rows.append(("specific_current", "nmos 1/2 at 4 uA a square", corner, temperature,
                     f"{engineering(specific, 'A')} (IC {engineering(inversion)})"))

    # input pairs
    for temperature in (85, 27):
        for level in (1.0, 0.2):
            kind, slope, share = pair_slope(runner, temperature, level)
            rows.append(("pair_slope", f"{kind}, ch = in = {level:g} V", "tt", temperature,
                         f"{engineering(slope)} (other pair {100 * share:.3g} %)"))

    # single devices
    off = off_current(runner)
    rows.append(("off_current", "nmos 1/1, Vgs 0, Vds 1.0 V", "ff", 85, engineering(off["nmos"], "A")))
    rows.append(("off_current", "pmos 1/1, Vgs 0, Vds 1.0 V", "ff", 85, engineering(off["pmos"], "A")))
    rows.append(("off_current", "nmos 1/1, source 0.2 V up, Vds 1.0 V", "ff", 85, engineering(off["lifted"], "A")))

    conductance = switch_conductance(runner)
    for kind in ("nmos", "pmos"):
        rows.append(("switch_conductance", f"{kind} 0.42/0.15, per square", "ss", -40, engineering(conductance[kind], "S")))

    for corner, temperature in (("ss", -40), ("tt", 27)):
        gates = gate_voltages(runner, corner, temperature)
        rows.append(("vsg_cold", "pmos 1/1 diode at 0.25 uA", corner, temperature, engineering(gates["vsg"], "V")))
        rows.append(("vsg_cold", "nmos 1/1 diode at 0.25 uA, Vgs", corner, temperature, engineering(gates["vgs"], "V")))

    # block in both phases
    for corner, temperature in (("tt", 27), ("ss", -40), ("ff", 85)):
        rows.append(("bias_unit", f"tail / {multiplier}, ch = in = 0.6 V", corner, temperature,
                     engineering(bias_unit(runner, corner, temperature, multiplier), "A")))

    for kind, level in (("nmos", 0.95), ("pmos", 0.25)):
        for corner in ("tt", "ff"):
            ratio, current = pair_mirror(runner, corner, level)
            rows.append(("pair_mirror", f"{kind}, ch = in = {level:g} V", corner, 85,
                         f"{engineering(ratio)} (Md {engineering(current, 'A')})"))
    return digest, rows


def main():
    parser = argparse.ArgumentParser(description="SG13G2 device figures for the peak detector's sizing")
    parser.add_argument("scratch", type=Path, help="folder for the decks, logs and sweep data")
    arguments = parser.parse_args()
    try:
        digest, rows = measure(arguments.scratch.resolve())
    except FactsError as error:
        print(f"facts: {error}", file=sys.stderr)
        return 1
    print(f"netlist {NETLIST.relative_to(ROOT)} sha256 {digest}")
    print("| figure | case | corner | T (C) | value |")
    print("|---|---|---|---|---|")
    for figure, case, corner, temperature, value in rows:
        print(f"| {figure} | {case} | {corner} | {temperature} | {value} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
