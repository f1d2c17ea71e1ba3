import bisect
import math
from pathlib import Path

import pytest

from hinge_cells import pulses

CASES = Path(__file__).parent / "cases" / "pulses"


def analytic(t, n, peaking):
    # CR-RC^n: (t / tau)^n exp(-t / tau), whose peak n^n exp(-n) is at t = n tau
    tau = peaking / n
    return (t / tau) ** n * math.exp(-t / tau) / (n ** n * math.exp(-n))


def interpolated(points, t, times=None):
    index = bisect.bisect_right(times or [time for time, _ in points], t)
    if index == 0 or index == len(points):
        return 0.0
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


@pytest.mark.parametrize("peaking", [500e-9, 50e-9])
def test_written_peak_is_the_analytic_peak(tmp_path, peaking):
    peak, time = pulses.write_pwl(tmp_path / "pulse.pwl", 4, peaking)
    assert time == pytest.approx(4 * (peaking / 4), rel=1e-12)
    assert peak == pytest.approx(analytic(time, 4, peaking), abs=1e-12)
    assert peak == pytest.approx(1.0, abs=1e-12)

    # the written file, read back, gives the same peak and time
    points = pulses.parse_pwl((tmp_path / "pulse.pwl").read_text())
    assert pulses.file_peak(points) == (peak, time)


@pytest.mark.parametrize("peaking", [500e-9, 50e-9])
def test_interpolated_file_follows_the_model(tmp_path, peaking):
    pulses.write_pwl(tmp_path / "pulse.pwl", 4, peaking)
    points = pulses.parse_pwl((tmp_path / "pulse.pwl").read_text())

    # midpoints, where the linear interpolation strays furthest
    times = [time for time, _ in points]
    worst = max(abs(interpolated(points, (t0 + t1) / 2, times) - analytic((t0 + t1) / 2, 4, peaking))
                for (t0, _), (t1, _) in zip(points[1:-2], points[2:-1]))
    assert worst < pulses.INTERPOLATION_ERROR

    # a dense scan finds no point above the peak sample
    end = points[-2][0]
    dense = max(interpolated(points, end * k / 20000, times) for k in range(20001))
    assert abs(dense - 1.0) < pulses.INTERPOLATION_ERROR


@pytest.mark.parametrize("peaking", [500e-9, 50e-9])
def test_file_rests_at_zero_around_the_pulse(tmp_path, peaking):
    pulses.write_pwl(tmp_path / "pulse.pwl", 4, peaking)
    points = pulses.parse_pwl((tmp_path / "pulse.pwl").read_text())

    # a second either side, longer than any bench
    assert points[0] == (-1.0, 0.0)
    assert points[1] == (0.0, 0.0)
    assert points[-1] == (1.0, 0.0)

    # the pulse ends at its first sample under 1e-6, written as zero
    assert points[-2][1] == 0.0
    assert analytic(points[-2][0], 4, peaking) < pulses.TAIL
    assert points[-3][1] >= pulses.TAIL


def test_first_line_names_the_generator(tmp_path):
    pulses.write_pwl(tmp_path / "pulse.pwl", 4, 500e-9)
    first = (tmp_path / "pulse.pwl").read_text().splitlines()[0]
    assert first.startswith("# written by python -m hinge_cells.pulses")


@pytest.mark.parametrize("name", sorted(pulses.COMMITTED))
def test_committed_file_equals_a_fresh_one(tmp_path, name):
    n, peaking = pulses.COMMITTED[name]
    pulses.write_pwl(tmp_path / name, n, peaking)
    assert (CASES / name).read_text() == (tmp_path / name).read_text()


def test_main_writes_every_committed_file(tmp_path):
    assert pulses.main(["--folder", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(pulses.COMMITTED)


@pytest.mark.parametrize("n", [1, 2, 8])
def test_other_orders_peak_at_n_tau(n):
    points = pulses.samples(n, 1e-6)
    peak, time = pulses.file_peak(points)
    assert time == pytest.approx(1e-6, rel=1e-12)
    assert peak == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("n", [0, -1, 2.5, 4.0, True, "4", None])
def test_garbled_order_is_refused(tmp_path, n):
    with pytest.raises(pulses.PulseError):
        pulses.write_pwl(tmp_path / "pulse.pwl", n, 500e-9)
    assert not (tmp_path / "pulse.pwl").exists()


@pytest.mark.parametrize("peaking", [0, 0.0, -500e-9, math.nan, math.inf, "500n", None, False])
def test_garbled_peaking_time_is_refused(tmp_path, peaking):
    with pytest.raises(pulses.PulseError):
        pulses.write_pwl(tmp_path / "pulse.pwl", 4, peaking)
    assert not (tmp_path / "pulse.pwl").exists()


@pytest.mark.parametrize("text", [
    "# header only\n",
    "0 0\n1e-9 0.5 7\n",
    "0 0\n1e-9 half\n",
    "0 0\n0 0.5\n",
    "0 0\n2e-9 0.5\n1e-9 0.2\n",
])
def test_garbled_file_is_refused(text):
    with pytest.raises(pulses.PulseError):
        pulses.parse_pwl(text)
