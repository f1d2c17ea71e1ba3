import argparse
import math
import sys
from pathlib import Path

GENERATOR = "python -m hinge_cells.pulses"
INTERPOLATION_ERROR = 1e-5
TAIL = 1e-6
REST = 1.0

# order and peaking time of each committed file
COMMITTED = {
    "crrc4_500ns.pwl": (4, 500e-9),
    "crrc4_50ns.pwl": (4, 50e-9),
}
FOLDER = Path(__file__).resolve().parent.parent / "tests" / "cases" / "pulses"


class PulseError(ValueError):
    pass


def order(n):
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise PulseError(f"the shaper order must be a whole number of at least 1, not {n!r}")
    return n


def peaking_time(peaking):
    if isinstance(peaking, bool) or not isinstance(peaking, (int, float)):
        raise PulseError(f"the peaking time must be a number, not {peaking!r}")
    if not math.isfinite(peaking) or peaking <= 0:
        raise PulseError(f"the peaking time must be positive and finite, not {peaking!r}")
    return float(peaking)


def shape(x, n):
    """CR-RC^n pulse at x = t / tau, scaled to a peak of exactly 1 at x = n."""
    if x <= 0:
        return 0.0
    return math.exp(n * math.log(x / n) + n - x)


def curvature(x, n):
    """Second derivative of shape() in x for x > 0, so d2/dt2 is this over
    tau^2."""
    return shape(x, n) * ((n / x - 1) ** 2 - n / x ** 2)


def pulse(t, n, peaking):
    """Unit-amplitude CR-RC^n pulse at time t in seconds, starting at t = 0."""
    n = order(n)
    tau = peaking_time(peaking) / n
    return shape(t / tau, n)


def steps_per_tau(n):
    """Samples for each tau so that the linear interpolation of the pulse is
    within INTERPOLATION_ERROR of it everywhere, from the bound h^2 / 8 times
    the largest curvature. The peak itself is a sample."""
    largest = max(abs(curvature(k / 1000, n)) for k in range(1, 1000 * (n + 40)))
    return math.ceil(math.sqrt(largest / (8 * INTERPOLATION_ERROR)))


def samples(n, peaking):
    """(time, value) points of the pulse from t = 0 until the first sample
    under TAIL, which is written as zero, between two zero points REST
    seconds before and after it.

    The filesource code model of ngspice 45 reads outside its data when the
    simulation time lies before the file's first point (with its offset) or
    after its last one, and what it finds there reaches the output. The rest
    points keep every bench inside the data."""
    n = order(n)
    tau = peaking_time(peaking) / n
    per_tau = steps_per_tau(n)
    points = [(-REST, 0.0)]
    k = 0
    while True:
        x = k / per_tau
        value = shape(x, n)
        if k > n * per_tau and value < TAIL:
            points.append((x * tau, 0.0))
            points.append((REST, 0.0))
            return points
        points.append((x * tau, value))
        k += 1


def format_line(time, value):
    return f"{time:.12e} {value:.12e}"


def parse_pwl(text):
    """(time, value) points of a PWL file, comment lines skipped."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PulseError(f"line {number}: expected a time and a value, got {line!r}")
        try:
            point = (float(fields[0]), float(fields[1]))
        except ValueError:
            raise PulseError(f"line {number}: not a number in {line!r}") from None
        if points and point[0] <= points[-1][0]:
            raise PulseError(f"line {number}: time {fields[0]} does not increase")
        points.append(point)
    if len(points) < 2:
        raise PulseError("fewer than two points")
    return points


def file_peak(points):
    """Peak of the linearly interpolated points and its time, the largest
    sample, as a straight segment peaks at one of its ends."""
    time, value = max(points, key=lambda point: point[1])
    return value, time


def pwl_text(n, peaking):
    n = order(n)
    peaking = peaking_time(peaking)
    header = (f"# written by {GENERATOR}: CR-RC^{n} pulse, {peaking * 1e9:g} ns peaking time, "
              f"unit peak at {peaking * 1e9:g} ns")
    return "\n".join([header] + [format_line(time, value) for time, value in samples(n, peaking)]) + "\n"


def write_pwl(path, n, peaking):
    """Writes the unit-amplitude pulse as a PWL file that the XSPICE
    filesource reads, and returns the peak of the file as written and its
    time."""
    text = pwl_text(n, peaking)
    Path(path).write_text(text)
    return file_peak(parse_pwl(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="writes the committed pulse files")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    for name, (n, peaking) in COMMITTED.items():
        peak, time = write_pwl(args.folder / name, n, peaking)
        print(f"{args.folder / name}: peak {peak:.9f} at {time * 1e9:.6f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
