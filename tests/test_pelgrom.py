import json
import math
import os
import re
from pathlib import Path

import pytest

from hinge_cells import pelgrom
from hinge_cells.blocks import testcells
from hinge_cells.circuit import Circuit, Device, Row
from hinge_cells.primitives import pair

PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = Path(PDK_ROOT, "sky130A/libs.tech/combined/continuous") if PDK_ROOT else None


def test_hand_worked_nmos_pair():
    # W = 2 um x 2 fingers = 4 um, L = 0.5 um, two units a side:
    # scale = (0.064 / 0.5 + 0.992) (0.245 / 4 + 0.965) (0.056 / 2 + 0.999) = 1.12 x 1.02625 x 1.027 = 1.180434
    # device = 3.356 mV x 1.180434 / sqrt(2) = 2.80122 mV, offset = device x sqrt(2 / 2)
    assert pelgrom.offset_sigma_mv("nmos", 2.0, 0.5, 2, 2) == pytest.approx(2.80122, rel=1e-5)


def test_hand_worked_pmos_pair():
    # no geometry scale on the pfet: 5.856 mV / sqrt(4 x 0.5)
    assert pelgrom.offset_sigma_mv("pmos", 2.0, 0.5, 2, 2) == pytest.approx(4.14082, rel=1e-5)


def test_hand_worked_extracted_fingers():
    # one device a finger: scale = (0.064 / 0.5 + 0.992) (0.245 / 2 + 0.965) (0.056 / 1 + 0.999) = 1.284990,
    # device = 3.356 mV x 1.284990 / sqrt(2 x 0.5), offset = device x sqrt(2 / 4)
    assert pelgrom.offset_sigma_mv("nmos", 2.0, 0.5, 1, 4) == pytest.approx(3.04935, rel=1e-5)


def test_four_times_the_units_halve_the_sigma():
    assert pelgrom.offset_sigma_mv("pmos", 2.0, 0.5, 2, 8) == pytest.approx(
        pelgrom.offset_sigma_mv("pmos", 2.0, 0.5, 2, 2) / 2)


def test_geometry_of_the_drawn_pair():
    geometry = pelgrom.pair_geometry(testcells.pair_cell("nmos"))
    assert geometry == {"kind": "nmos", "w": 1.0, "l": 0.5, "fingers": 2, "units": 4}
    # scale (0.064 / 0.5 + 0.992) (0.245 / 2 + 0.965) (0.056 / 1 + 0.999) = 1.28499,
    # 3.356 mV x 1.28499 / sqrt(1) x sqrt(2 / 4) = 3.04935 mV
    assert pelgrom.offset_sigma_mv(**geometry) == pytest.approx(3.04935, rel=1e-5)


@pytest.mark.parametrize("ratio", [0.651, 1.0, 1.349])
def test_within_tolerance(ratio):
    assert pelgrom.check(2.0 * ratio, 2.0) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.649, 1.351, 0.5, 2.0])
def test_outside_tolerance(ratio):
    with pytest.raises(pelgrom.OutOfTolerance, match="outside 1 \\+/- 0.35"):
        pelgrom.check(2.0 * ratio, 2.0)


@pytest.mark.parametrize("measured", [None, "3.18", "", True, math.nan, math.inf, 0.0, -3.18, [3.18]])
def test_garbled_measurement_fails(measured):
    with pytest.raises(pelgrom.PelgromError, match="measured sigma"):
        pelgrom.check(measured, 2.8)


@pytest.mark.parametrize("tolerance", [0, -0.35, 1.0, math.nan, "35%"])
def test_garbled_tolerance_fails(tolerance):
    with pytest.raises(pelgrom.PelgromError, match="tolerance"):
        pelgrom.check(2.8, 2.8, tolerance)


@pytest.mark.parametrize("arguments, message", [
    (("mim", 2.0, 0.5, 2, 2), "no matching constants for 'mim'"),
    (("nmos", None, 0.5, 2, 2), "finger width"),
    (("nmos", 2.0, -0.5, 2, 2), "length"),
    (("nmos", 2.0, 0.5, 2.5, 2), "fingers"),
    (("nmos", 2.0, 0.5, 2, 0), "units"),
])
def test_garbled_geometry_fails(arguments, message):
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.offset_sigma_mv(*arguments)


def test_unknown_kit_fails():
    with pytest.raises(pelgrom.PelgromError, match="kit 'sg13g2'"):
        pelgrom.offset_sigma_mv("nmos", 2.0, 0.5, 2, 2, kit="sg13g2")


def test_uneven_or_multiplied_pair_fails():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 2.0, 0.5, 2, nets)
    devices[0].w = 2.5
    uneven = Circuit("uneven", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(pelgrom.PelgromError, match="identical units"):
        pelgrom.pair_geometry(uneven)
    devices, group = pair.describe("P", "nmos", 2.0, 0.5, 2, nets)
    for device in devices:
        device.multiplier = 2
    multiplied = Circuit("multiplied", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(pelgrom.PelgromError, match="multiplier"):
        pelgrom.pair_geometry(multiplied)
    with pytest.raises(pelgrom.PelgromError, match="one pair group"):
        pelgrom.pair_geometry(testcells.mirror_cell("nmos"))


def test_command_line(capsys):
    assert pelgrom.main(["3.18"]) == 0
    assert "ratio 1.043" in capsys.readouterr().out
    assert pelgrom.main(["6.0"]) == 1
    assert pelgrom.main(["3.05", "--extracted"]) == 0
    assert "estimate 3.573 mV" in capsys.readouterr().out
    assert pelgrom.main(["3.1x"]) == 2
    assert "not '3.1x'" in capsys.readouterr().err


@pytest.mark.skipif(MODELS is None or not MODELS.is_dir(), reason="no SKY130 continuous models under $PDK_ROOT")
def test_constants_follow_the_kit():
    constants = (MODELS / "models_global.spice").read_text()
    for device in pelgrom.MATCHING["sky130"].values():
        found = re.search(rf"sw_mm_vth0_{device.model} = ([0-9.eE+-]+)", constants)
        assert found and float(found.group(1)) == device.coefficient, device.model

    models = (MODELS / "models_fet.spice").read_text()
    nmos = pelgrom.MATCHING["sky130"]["nmos"]
    block = models.split(f".subckt  {nmos.model}  d g s b")[1]
    scale = re.search(r"delvto = \{swx_vth\*(.+)\}", block).group(1)
    assert "sw_mm_vth0_" in re.search(r"swx_vth = \{(.+)\}", block).group(1)
    for w, l in ((4.0, 0.5), (0.42, 0.15), (10.0, 2.0)):
        assert eval(scale, {"__builtins__": {}, "w": w, "l": l}) == pytest.approx(nmos.scale(w, l), rel=1e-12)

    pmos = pelgrom.MATCHING["sky130"]["pmos"]
    block = models.split(f".subckt  {pmos.model}  d g s b")[1]
    delvto = re.search(r"delvto = \{(.+)\}", block).group(1)
    assert delvto.endswith(f"+sw_mm_vth0_{pmos.model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")


def test_sigma_from_a_report(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.pair_offset_sigma": 3.8336}}))
    assert pelgrom.reported_sigma(report) == pytest.approx(3.8336)
    assert pelgrom.main([str(report), "--extracted"]) == 0
    assert "ratio 1.073" in capsys.readouterr().out
    report.write_text(json.dumps({"figures": {"spec.pair_offset_sigma": 7.5}}))
    assert pelgrom.main([str(report), "--extracted"]) == 1


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    ("{not json", "not a report"),
    ('{"figures": {}}', "no figure"),
    ('[1, 2]', "no figure"),
    ('{"figures": {"spec.pair_offset_sigma": "3.8"}}', "must be a number"),
])
def test_garbled_report_fails(tmp_path, capsys, text, words):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(pelgrom.PelgromError, match=words):
        pelgrom.reported_sigma(report)
    assert pelgrom.main([str(report), "--extracted"]) == 2
