import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PULSE = ROOT / "tests" / "cases" / "pulses" / "crrc4_500ns.pwl"
# process, temperature and the resistor and capacitor corner, as signoff writes them
CORNERS = {"tt": ("tt", 27, "typical"), "ss_cold": ("ss", -40, "high"), "ss_hot": ("ss", 85, "typical"),
           "ff_cold": ("ff", -40, "typical"), "ff_hot": ("ff", 85, "low")}
MC = ["peak_error_mv", "offset_mv", "full_error_mv", "full_offset_mv", "small_error_mv", "small_offset_mv"]
ONE = ["small_error_mv", "small_offset_mv", "chidle", "chend", "chread"]

# one cycle of the mc bench with the 2.5 % pulse alone; SCALE stretches the pulse for the static part
SMALL = """vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 13.55u {vdd} 13.56u 0)
vread rd 0 pwl(0 0 13.6u 0 13.61u {vdd} 14.95u {vdd} 14.96u 0)
a3 %v([p3]) pulse3
.model pulse3 filesource (file="PULSE" timeoffset=OFFSET amploffset=[0] amplscale=[1] timescale=SCALE)
bin in 0 v = vin_lo + (vin_hi - vin_lo) * (0.025 * v(p3))
.csparam base = {vin_lo}
.csparam span = {vin_hi - vin_lo}
.option reltol=1e-4
.control
set numdgt=10
tran 10n 15u 0 5n
let offset = v(out) - v(xdut.ch)
let error = v(out) - base - 0.025 * span
meas tran error_v find error at=14.9u
meas tran offset_v find offset at=14.9u
meas tran chidle find v(xdut.ch) at=11.0u
meas tran chend find v(xdut.ch) at=13.5u
meas tran chread find v(xdut.ch) at=14.9u
let small_error_mv = 1e3 * error_v
let small_offset_mv = 1e3 * offset_v
print small_error_mv
print small_offset_mv
.endc
.end
"""


def header(corner, seed):
    process, temp, rc = CORNERS[corner]
    lib = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined"
    nominal = "nom" if rc == "typical" else rc
    lines = [f"* {corner}, seed {seed}", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {lib}/continuous/parameters_fet_{process}.spice",
             f".include {lib}/continuous/parameters_res_{nominal}.spice",
             f".include {lib}/continuous/parameters_cap_{nominal}.spice"]
    lines += [f".include {lib}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {lib}/corners/{process}.spice", f".include {lib}/corners/{process}/specialized_cells.spice",
              f".include {lib}/rescap/res_{rc}__cap_{rc}.spice", f".include {lib}/rescap/res_{rc}__cap_{rc}__lin.spice",
              f".option seed={seed} gmin=1e-15", f".temp {temp}", ".param vdd=1.8", ".param vin_lo=0.3",
              ".param vin_hi=1.5"]
    return "\n".join(lines) + "\n"


def deck(kind, netlist, corner, seed, scale):
    if kind == "mc":
        body = (ROOT / "benches" / "peakdet" / "mc.sp").read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    else:
        offset = "11.05u" if scale == 1 else "2.05u"
        body = SMALL.replace("PULSE", str(PULSE)).replace("OFFSET", offset).replace("SCALE", f"{scale:g}")
    return header(corner, seed) + f".include {netlist}\n" + body


def run(kind, netlist, corner, seed, out, scale):
    folder = Path(out) / f"{corner}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    (folder / "run.sp").write_text(deck(kind, netlist, corner, seed, scale))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)$", result.stdout, re.M)}
    missing = [name for name in (MC if kind == "mc" else ONE) if name not in values]
    if result.returncode or missing:
        sys.exit(f"{folder}: ngspice exit {result.returncode}, missing {' '.join(missing)}")
    return values


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description="the mc bench, or its 2.5 % pulse alone, on an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--kind", choices=("mc", "small"), default="small")
    parser.add_argument("--corners", default="tt:40,ff_hot:20", help="corner:samples,...")
    parser.add_argument("--scale", type=float, default=1, help="stretch of the 2.5 % pulse (small only)")
    parser.add_argument("-j", type=int, default=8)
    args = parser.parse_args()
    netlist = str(Path(args.netlist).resolve())
    jobs = [(corner, seed) for item in args.corners.split(",") for corner, count in [item.split(":")]
            for seed in range(1, int(count) + 1)]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: run(args.kind, netlist, *job, args.out, args.scale), jobs))
    names = MC if args.kind == "mc" else ONE
    with open(Path(args.out) / "values.tsv", "w") as table:
        for (corner, seed), values in zip(jobs, results):
            table.write("\t".join([corner, str(seed)] + [repr(values[name]) for name in names]) + "\n")
    for corner in dict.fromkeys(corner for corner, _ in jobs):
        rows = [values for (name, _), values in zip(jobs, results) if name == corner]
        line = [f"{corner} ({len(rows)})"]
        for error, offset in zip(names[0:6:2], names[1:6:2]):
            if args.kind == "small" and error != "small_error_mv":
                continue
            spread, reference = sigma([row[error] for row in rows]), sigma([row[offset] for row in rows])
            line.append(f"{error} {spread:.3f} ({spread / reference:.3f})")
        if args.kind == "small" and args.scale == 1:
            peak = 0.3 + 0.025 * 1.2
            # write: CH at the end of write against the peak less the armed gap; entry: CH's step
            # at read entry; read: the read offset less the armed gap
            gap = [1e3 * (0.3 - row["chidle"]) for row in rows]
            write = [1e3 * (row["chend"] - peak) + g for row, g in zip(rows, gap)]
            entry = [1e3 * (row["chread"] - row["chend"]) for row in rows]
            read = [row["small_offset_mv"] - g for row, g in zip(rows, gap)]
            line.append(" ".join(f"{name} {sum(part) / len(part):+.2f}/{sigma(part):.3f}"
                                 for name, part in (("write", write), ("entry", entry), ("read", read))))
        print("  ".join(line), flush=True)


if __name__ == "__main__":
    main()
