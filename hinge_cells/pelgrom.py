import argparse
import json
import math
import sys
from dataclasses import dataclass

from hinge_cells.blocks import testcells

TOLERANCE = 0.35


class PelgromError(ValueError):
    pass


class OutOfTolerance(AssertionError):
    pass


@dataclass(frozen=True)
class Matching:
    """Threshold mismatch of one kit transistor. A device of width w (all
    fingers) and length l, in um, draws its own threshold shift with a sigma
    of coefficient * scale(w, l) / sqrt(w * l) volts."""
    model: str
    coefficient: float
    length_term: tuple = (0.0, 1.0)
    width_term: tuple = (0.0, 1.0)
    area_term: tuple = (0.0, 1.0)

    def scale(self, w, l):
        return ((self.length_term[0] / l + self.length_term[1])
                * (self.width_term[0] / w + self.width_term[1])
                * (self.area_term[0] / (w * l) + self.area_term[1]))

    def device_sigma(self, w, l):
        return self.coefficient * self.scale(w, l) / math.sqrt(w * l)


MATCHING = {
    # coefficients from combined/continuous/models_global.spice. the delvto
    # expressions in models_fet.spice scale the nfet's mismatch with its
    # geometry, not the pfet's
    "sky130": {
        "nmos": Matching("sky130_fd_pr__nfet_01v8", 3.356e-3,
                         (0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999)),
        "pmos": Matching("sky130_fd_pr__pfet_01v8", 5.856e-3),
    },
    # coefficients from sg13g2_moslv_mismatch.lib. sg13g2_moslv_mod_mismatch.lib
    # divides them by sqrt(m * w * l) for both devices, w over all ng fingers
    "sg13g2": {
        "nmos": Matching("sg13_lv_nmos", 3.9e-3),
        "pmos": Matching("sg13_lv_pmos", 2.2e-3),
    },
}


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PelgromError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise PelgromError(f"{what} must be positive and finite, not {value!r}")
    return float(value)


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise PelgromError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def matching(kit, kind):
    if kit not in MATCHING:
        raise PelgromError(f"no matching constants for kit {kit!r}, only for {' and '.join(MATCHING)}")
    if kind not in MATCHING[kit]:
        raise PelgromError(f"no matching constants for {kind!r} on {kit}, only for {' and '.join(MATCHING[kit])}")
    return MATCHING[kit][kind]


def offset_sigma_mv(kind, w, l, fingers, units=2, kit="sky130"):
    """One sigma of a common-centroid pair's input offset, in mV, with w the
    finger width and l the length in um as pair.describe takes them. Each
    side has units devices in parallel, so with W = w * fingers the offset
    sigma is sqrt(2 / units) * coefficient * scale(W, l) / sqrt(W * l), which
    is Pelgrom's A_VT / sqrt(units * W * l) with A_VT = sqrt(2) * coefficient
    * scale(W, l)."""
    device = matching(kit, kind)
    width = number(w, "finger width") * whole(fingers, "fingers")
    length = number(l, "length")
    return 1e3 * device.device_sigma(width, length) * math.sqrt(2 / whole(units, "units"))


def pair_geometry(circuit):
    """Kind, finger width, length, fingers and units a side of the one pair
    group in a circuit, all units alike."""
    groups = [group for group in circuit.groups if group.kind == "pair"]
    if len(groups) != 1:
        raise PelgromError(f"{circuit.name}: needs exactly one pair group, not {len(groups)}")
    devices = {device.name: device for device in circuit.devices}
    sides = list(groups[0].members.values())
    units = [devices[name] for side in sides for name in side]
    shapes = {(device.kind, device.w, device.l, device.fingers, device.multiplier) for device in units}
    if len(sides) != 2 or len({len(side) for side in sides}) != 1 or len(shapes) != 1:
        raise PelgromError(f"{circuit.name}: the pair's two sides must hold the same number of identical units")
    kind, w, l, fingers, multiplier = shapes.pop()

    # sky130's mismatch term reads its own mult parameter, not the netlist's m, so there an m > 1
    # unit gets one draw for all its copies and the estimate would not hold
    if multiplier != 1:
        raise PelgromError(f"{circuit.name}: units with a multiplier of {multiplier} are not covered")
    return {"kind": kind, "w": w, "l": l, "fingers": fingers, "units": len(sides[0])}


def check(measured_mv, estimate_mv, tolerance=TOLERANCE):
    """Measured over estimated sigma, or OutOfTolerance when that ratio is
    further than tolerance from 1."""
    measured = number(measured_mv, "measured sigma")
    estimate = number(estimate_mv, "estimated sigma")
    tolerance = number(tolerance, "tolerance")
    if tolerance >= 1:
        raise PelgromError(f"tolerance is a fraction under 1, not {tolerance!r}")
    ratio = measured / estimate
    if abs(ratio - 1) > tolerance:
        raise OutOfTolerance(f"measured sigma {measured:.4g} mV is {ratio:.3f} times the estimate of "
                             f"{estimate:.4g} mV, outside 1 +/- {tolerance:g}")
    return ratio


FIGURE = "spec.pair_offset_sigma"


def reported_sigma(path):
    """The pair's Monte Carlo sigma in mV from a signoff report.json."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise PelgromError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PelgromError(f"{path}: not a report ({error.msg})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or FIGURE not in figures:
        raise PelgromError(f"{path}: no figure {FIGURE}")
    return number(figures[FIGURE], FIGURE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hinge_cells.pelgrom")
    parser.add_argument("measured", help="Monte Carlo sigma of the pair offset in mV, or a signoff report.json")
    parser.add_argument("--cell", default="pair_nmos")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--extracted", action="store_true",
                        help="each finger its own device, as in the extracted netlist")
    args = parser.parse_args(argv)
    cells = {circuit.name: circuit for circuit in testcells.matched_cells()}
    try:
        if args.cell not in cells:
            raise PelgromError(f"unknown cell {args.cell!r}")
        if args.measured.endswith(".json"):
            measured = reported_sigma(args.measured)
        else:
            try:
                measured = float(args.measured)
            except ValueError:
                raise PelgromError(f"measured sigma must be a number in mV, not {args.measured!r}") from None
        geometry = pair_geometry(cells[args.cell])
        if args.extracted:
            geometry["units"] *= geometry["fingers"]
            geometry["fingers"] = 1
        estimate = offset_sigma_mv(**geometry, kit=args.kit)
        ratio = check(measured, estimate, args.tolerance)
    except PelgromError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except OutOfTolerance as error:
        print(f"{args.cell}: {error}")
        return 1
    print(f"{args.cell}: measured {measured:.4g} mV, estimate {estimate:.4g} mV, ratio {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
