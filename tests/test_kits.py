import pytest

from hinge_cells import kits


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
