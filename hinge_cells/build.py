import argparse
from pathlib import Path

from hinge_cells import kits, layout, netlist
from hinge_cells.blocks import peakdet, testcells
from hinge_cells.design import peakdet as peakdet_design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hinge_cells.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells", action="store_true", help="the test cells alone, without the blocks")
    args = parser.parse_args(argv)
    kit = kits.get(args.kit)
    spice = Path(args.out) / kit.name / "spice"
    gds = Path(args.out) / kit.name / "gds"
    spice.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    for circuit in testcells.all_cells() + testcells.size_cells() + testcells.matched_cells():
        netlist.write(circuit, kit, spice / f"{circuit.name}.spice")
        layout.write(circuit, kit, gds / f"{circuit.name}.gds")
        print(f"{kit.name} {circuit.name}")

    if kit.name in peakdet_design.KNOWN and not args.cells:
        circuit = peakdet.describe(kit.name)
        netlist.write(circuit, kit, spice / f"{circuit.name}.spice")
        if kit.name in peakdet.LAID_OUT:
            layout.write(circuit, kit, gds / f"{circuit.name}.gds")
        print(f"{kit.name} {circuit.name}")


if __name__ == "__main__":
    main()
