import json
import os
import re
from pathlib import Path

import pytest

from hinge_cells import kits
from hinge_cells.kits import sg13g2


def test_sky130_rules_by_role():
    kit = kits.get("sky130")
    assert kit.rule("gate.endcap") == 130
    assert kit.rule("poly.8") == 130
    assert kit.models["nmos"] == "sky130_fd_pr__nfet_01v8"
    assert kit.models["mim"] == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.layer("capm") == (89, 44)


def test_unknown_kit_names_both():
    with pytest.raises(kits.KitError) as error:
        kits.get("nokit")
    assert "nokit" in str(error.value)
    assert "sky130" in str(error.value) and "sg13g2" in str(error.value)


def test_unknown_role_and_layer():
    kit = kits.get("sky130")
    with pytest.raises(kits.KitError, match="no rule"):
        kit.rule("gate.wobble")
    with pytest.raises(kits.KitError, match="no layer"):
        kit.layer("metal9")


@pytest.mark.parametrize("name", kits.KNOWN)
def test_every_role_names_a_rule(name):
    kit = kits.get(name)
    for role, rule in kit.roles.items():
        assert rule in kit.rules, role
    for cut in kit.cuts.values():
        for rule in (cut.size, cut.space, *cut.upper_enclosure, *sum(cut.lower_enclosure.values(), ())):
            assert rule in kit.rules, cut.layer


def test_minimum_sizes():
    kit = kits.get("sky130")
    kit.check_mos("nmos", 0.42, 0.15)
    with pytest.raises(kits.KitError, match="under"):
        kit.check_mos("nmos", 0.415, 0.15)
    with pytest.raises(kits.KitError, match="under"):
        kit.check_mos("pmos", 0.42, 0.145)
    with pytest.raises(kits.KitError, match="grid"):
        kit.check_mos("nmos", 0.422, 0.15)
    kit.check_mim(1.0, 1.0)
    with pytest.raises(kits.KitError, match="under"):
        kit.check_mim(0.995, 2.0)
    with pytest.raises(kits.KitError, match="grid"):
        kit.check_mim(2.0, 1.002)


def test_sizes_print_without_trailing_zeros():
    kit = kits.get("sky130")
    assert kit.size(4.0) == "4"
    assert kit.size(0.5) == "0.5"
    assert kit.size(0.155) == "0.155"


DECKS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")


def deck_values():
    """Every rule value of the SG13G2 KLayout decks, by rule name: the table
    decks' values file, then the numbers that the maximal deck prints."""
    values = {}
    table = json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    for key, value in table.items():
        # some entries are words (switches and "No value"), which no rule here uses
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values.setdefault(key.lower(), set()).add(float(value))
    text = (DECKS / "sg13g2_maximal.drc").read_text()
    for found in re.finditer(r'output\("([^"]+)",\s*"[^"]*?=\s*([0-9.]+)\)?"\)', text):
        values.setdefault(found.group(1).replace(".", "_").lower(), set()).add(float(found.group(2)))
    return values


def wrong_rules(rules, values):
    wrong = []
    for name, value in rules.items():
        key = name.replace(".", "_").lower()
        metal = re.match(r"^([mv])([2-5])_(.*)$", key)
        keys = [key] + ([f"{metal.group(1)}n_{metal.group(3)}"] if metal else [])
        found = set().union(*(values.get(key, set()) for key in keys))
        if not any(abs(value - number) < 1e-9 for number in found):
            wrong.append(name)
    return wrong


def test_sg13g2_rules_match_the_kit_decks():
    values = deck_values()
    assert wrong_rules(sg13g2.RULES, values) == []


def test_a_wrong_or_unknown_rule_is_found():
    values = deck_values()
    assert wrong_rules({"M1.e": 0.2, "M2.b": 0.21, "Gat.z": 0.1}, values) == ["M1.e", "Gat.z"]


def test_sg13g2_rules_by_role():
    kit = kits.get("sg13g2")
    assert kit.rule("implant.gate_enclosure") == 300
    assert kit.rule("met1.wide_space") == 220
    assert kit.models == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "mim": "cap_cmim"}
    assert kit.implants["nmos"] == kit.implants["ntap"] == ""
    assert kit.mim == {"bottom": "met5", "dielectric": "mim", "via": "vmim", "top": "topmetal1"}
