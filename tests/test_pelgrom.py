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
SKY130_MODELS = "sky130A/libs.tech/combined/continuous"
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


def kit_text(folder, name):
    assert PDK_ROOT, "PDK_ROOT is not set"
    path = Path(PDK_ROOT, folder, name)
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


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


def test_hand_worked_sg13g2_pairs():
    # no geometry scale: 3.9 mV / sqrt(2 x 0.5) x sqrt(2 / 4) = 2.757716 mV,
    # and one device a finger gives 3.9 mV / sqrt(1 x 0.5) x sqrt(2 / 8), the same
    assert pelgrom.offset_sigma_mv("nmos", 1.0, 0.5, 2, 4, kit="sg13g2") == pytest.approx(2.757716, rel=1e-6)
    assert pelgrom.offset_sigma_mv("nmos", 1.0, 0.5, 1, 8, kit="sg13g2") == pytest.approx(2.757716, rel=1e-6)
    # 2.2 mV / sqrt(0.5) x sqrt(2 / 8)
    assert pelgrom.offset_sigma_mv("pmos", 1.0, 0.5, 1, 8, kit="sg13g2") == pytest.approx(1.555635, rel=1e-6)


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


def test_unknown_kit_fails(capsys):
    with pytest.raises(pelgrom.PelgromError, match="kit 'nokit', only for sky130 and sg13g2"):
        pelgrom.offset_sigma_mv("nmos", 2.0, 0.5, 2, 2, kit="nokit")
    assert pelgrom.main(["3.25", "--extracted", "--kit", "nokit"]) == 2
    assert "kit 'nokit'" in capsys.readouterr().err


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


def test_sg13g2_command_line(capsys):
    # the estimate is 2.757716 mV, so 1.7953 and 3.7202 mV are just inside, 1.7898 and 3.7257 mV just outside
    assert pelgrom.main(["3.25", "--extracted", "--kit", "sg13g2"]) == 0
    assert "estimate 2.758 mV, ratio 1.179" in capsys.readouterr().out
    for measured, status in (("1.7898", 1), ("1.7953", 0), ("3.7202", 0), ("3.7257", 1)):
        assert pelgrom.main([measured, "--extracted", "--kit", "sg13g2"]) == status, measured


def test_constants_follow_the_kit():
    constants = kit_text(SKY130_MODELS, "models_global.spice")
    for device in pelgrom.MATCHING["sky130"].values():
        found = re.search(rf"sw_mm_vth0_{device.model} = ([0-9.eE+-]+)", constants)
        assert found and float(found.group(1)) == device.coefficient, device.model

    models = kit_text(SKY130_MODELS, "models_fet.spice")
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


def test_sg13g2_constants_follow_the_kit():
    # the corner that a Monte Carlo run loads
    corners = kit_text(SG13G2_MODELS, "cornerMOSlv.lib")
    typical = corners.split(".LIB mos_tt_mismatch\n")[1].split(".ENDL mos_tt_mismatch")[0]
    includes = re.findall(r"^ *\.include (\S+)$", typical, re.M)
    assert includes == ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]

    constants = kit_text(SG13G2_MODELS, "sg13g2_moslv_mismatch.lib")
    models = kit_text(SG13G2_MODELS, "sg13g2_moslv_mod_mismatch.lib")
    for kind, device in pelgrom.MATCHING["sg13g2"].items():
        name = f"sg13g2_lv_{kind}_delvto_mm"
        found = re.findall(rf"^\.param {name} += ([0-9.eE+-]+)$", constants, re.M)
        assert len(found) == 1 and float(found[0]) == device.coefficient, name

        # every branch of the subcircuit draws delvto the same way, with w and l in metres
        block = models.split(f".subckt {device.model} d g s b\n")[1].split(".ends")[0]
        draws = re.findall(r"\bdelvto=(.*)", block)
        assert len(draws) == 6 and len(set(draws)) == 1, device.model
        sigma = re.fullmatch(r"'agauss\(0, (.+), \(mm_ok != 1 \? 0 : 1\)\)'", draws[0].strip()).group(1)
        assert sigma == f"{name}/sqrt(m*l*w*1e12)"
        for w, l, m in ((4.0, 0.5, 1), (0.15, 0.13, 1), (10.0, 2.0, 1), (1.0, 0.5, 4)):
            drawn = eval(sigma, {"__builtins__": {}, "sqrt": math.sqrt, name: device.coefficient,
                                 "w": w * 1e-6, "l": l * 1e-6, "m": m})
            assert drawn == pytest.approx(device.device_sigma(m * w, l), rel=1e-12)


def test_sigma_from_a_report(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.pair_offset_sigma": 3.8336}}))
    assert pelgrom.reported_sigma(report) == pytest.approx(3.8336)
    assert pelgrom.main([str(report), "--extracted"]) == 0
    assert "ratio 1.073" in capsys.readouterr().out
    report.write_text(json.dumps({"figures": {"spec.pair_offset_sigma": 7.5}}))
    assert pelgrom.main([str(report), "--extracted"]) == 1
    report.write_text(json.dumps({"figures": {"spec.pair_offset_sigma": 3.2458}}))
    assert pelgrom.main([str(report), "--extracted", "--kit", "sg13g2"]) == 0
    assert "ratio 1.177" in capsys.readouterr().out
    assert pelgrom.main([str(report), "--extracted", "--kit", "sky130"]) == 0
    assert "ratio 0.908" in capsys.readouterr().out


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
