import shutil
import subprocess
from pathlib import Path

import pytest

from hinge_cells import extracted, kits
from hinge_cells.blocks import testcells

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "extracted"


def test_capacitance_by_hand():
    totals = extracted.capacitance(CASES / "two_nets.spice")
    assert totals["a"] == pytest.approx(1.5e-15)
    assert totals["b"] == pytest.approx(2.09e-15)
    assert totals["g"] == pytest.approx(2.49e-15)
    assert extracted.mismatch_pct(totals, "a", "b") == pytest.approx(32.869, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.0, 1.0101), (1.0101, 1.0)])
def test_mismatch_just_past_one_percent(first, second):
    assert extracted.mismatch_pct({"a": first, "b": second}, "a", "b") > 1.0


@pytest.mark.parametrize("first, second", [(1.0, 1.0099), (1.0099, 1.0)])
def test_mismatch_just_inside_one_percent(first, second):
    assert extracted.mismatch_pct({"a": first, "b": second}, "a", "b") < 1.0


@pytest.mark.parametrize("text, words", [
    ("C0 a b 1.0x\n", "unknown unit"),
    ("C0 a b one\n", "can't read"),
    ("C0 a 1.0f\n", "two nodes"),
    ("R0 a b 10\n", "no capacitor"),
])
def test_garbled_netlist_fails(tmp_path, text, words):
    path = tmp_path / "bad.spice"
    path.write_text("* bad\n" + text)
    with pytest.raises(extracted.ExtractedError, match=words):
        extracted.capacitance(path)


def test_missing_netlist_and_net_fail(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no extracted netlist"):
        extracted.capacitance(tmp_path / "none.spice")
    with pytest.raises(extracted.ExtractedError, match="net c"):
        extracted.mismatch_pct({"a": 1.0}, "a", "c")


def matched_nets():
    cases = []
    for circuit in testcells.matched_cells():
        for group in circuit.groups:
            if group.kind != "pair":
                continue
            units = [circuit.device(units[0]) for units in group.members.values()]
            for terminal in ("d", "g"):
                cases.append((circuit.name, units[0].nets[terminal], units[1].nets[terminal]))
    return cases


@pytest.fixture(scope="module", params=kits.KNOWN)
def extraction(request):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    cells = sorted({circuit.name for circuit in testcells.matched_cells()
                    if any(group.kind == "pair" for group in circuit.groups)})
    for cell in cells:
        if not (ROOT / "build" / request.param / "gds" / f"{cell}.gds").is_file():
            pytest.fail(f"{cell} is not built for {request.param}: run make first")

    # both kits extract into one folder, so each is read before the next runs
    subprocess.run(["signoff", "extract", f"signoff/hinge_{request.param}.toml", *cells], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return {cell: extracted.capacitance(ROOT / "build" / "extracted" / f"{cell}.spice") for cell in cells}


@pytest.mark.parametrize("cell, first, second", matched_nets(), ids=lambda value: str(value))
def test_matched_nets_have_equal_capacitance(extraction, cell, first, second):
    assert extracted.mismatch_pct(extraction[cell], first, second) < 1.0
