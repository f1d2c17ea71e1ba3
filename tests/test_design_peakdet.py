import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hinge_cells import kits, netlist, pulses
from hinge_cells.blocks import peakdet
from hinge_cells.design import peakdet as design

PDK_ROOT = os.environ.get("PDK_ROOT", "")
FACTS = design.FACTS["sky130"]
SIZES = design.size("sky130")
CH_HIGH = SIZES.ch * FACTS.mim_density / FACTS.mim_density_low

# read within 25 %, which catches a factor of 2 or a wrong sign
TOLERANCE = 0.25
MIRROR_TOLERANCE = 0.10

# nets the benches force or probe, added to the subcircuit's ports
PROBES = ["ch", "x", "lift", "md", "m1d"]
SIDE_A = {"nmos": ["aina1", "aina2"], "pmos": ["aipa1", "aipa2"]}

# fet corner, res and cap corner, rescap file, as in signoff's run decks
CORNERS = {"tt": ("tt", "nom", "nom", "typical__cap_typical"),
           "ss": ("ss", "high", "high", "high__cap_high"),
           "ff": ("ff", "low", "low", "low__cap_low")}
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"


def header(corner, celsius):
    assert PDK_ROOT, "PDK_ROOT is not set"
    fet, res, cap, rescap = CORNERS[corner]
    library = Path(PDK_ROOT, "sky130A/libs.tech/combined")
    assert library.is_dir(), f"{library} is missing"
    lines = [f"* design check at {corner} {celsius} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{fet}.spice",
             f".include {library}/continuous/parameters_res_{res}.spice",
             f".include {library}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {library}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {library}/corners/{fet}.spice", f".include {library}/corners/{fet}/specialized_cells.spice",
              f".include {library}/rescap/res_{rescap}.spice", f".include {library}/rescap/res_{rescap}__lin.spice",
              ".option gmin=1e-15", f".temp {celsius}"]
    return lines


def device(name, kind, part):
    return f"@m.xdut.x{name}.{NFET if kind == 'nmos' else PFET}[{part}]"


def simulate(folder, corner, celsius, sources, control):
    """One ngspice run of the peak detector as described, with the probe nets
    brought out, and the numbers it printed."""
    circuit = peakdet.describe("sky130")
    circuit.ports = circuit.ports + PROBES
    (folder / "dut.spice").write_text(netlist.text(circuit, kits.get("sky130")))
    deck = header(corner, celsius) + [
        ".include dut.spice", f"vdd vdd 0 {FACTS.vdd}", "iref vdd ibias 1u", f"vrst vrst 0 {FACTS.vin_lo - 0.05}",
        *sources, f"xdut vdd 0 in out ibias vrst wr rd rst {' '.join(PROBES)} peakdet",
        ".control", *control, ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    # a guard against a hung run, not a limit: eight runs may share two cores
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"(?im)^\s*error|fatal|failed!|can't find|cannot open", log), log[-3000:]
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\S+)\s+=\s+(\S+)", log)}
    assert values, log[-3000:]
    return values


def phase(name, ch, vin, x=None):
    wr, rd, rst = {"write": (1, 0, 0), "read": (0, 1, 0), "reset": (0, 0, 1)}[name]
    lines = [f"vch ch 0 {ch}", f"vin in 0 {vin}", f"vwr wr 0 {wr * FACTS.vdd}", f"vrd rd 0 {rd * FACTS.vdd}",
             f"vrs rst 0 {rst * FACTS.vdd}"]
    return lines + ([f"vx x 0 {x}"] if x is not None else [])


def near(simulated, hand, tolerance=TOLERANCE):
    return abs(simulated / hand - 1) <= tolerance


# equations without a simulator

def test_slope_matches_the_pulse_model():
    tau = design.PEAKING / design.SHAPER_ORDER
    step = tau / 20000
    numeric = max((pulses.pulse(t + step, 4, design.PEAKING) - pulses.pulse(t - step, 4, design.PEAKING)) / (2 * step)
                  for t in (k * step for k in range(1, 20000 * 4)))
    assert design.unit_pulse_slope() == pytest.approx(numeric, rel=1e-6)
    assert design.unit_pulse_slope() == pytest.approx(3.695e6, rel=1e-3)
    assert SIZES.m1_peak == pytest.approx(1e-12 * 3.695e6 * 1.2, rel=1e-3)


def test_hold_bounds():
    bounds = design.hold_bounds(FACTS)
    # k 358.15 K / (0.1 mV)^2
    assert bounds["thermal"] == pytest.approx(0.4945e-12, rel=1e-3)
    assert bounds["leakage"] == pytest.approx(1e-12)
    assert bounds["step"] == pytest.approx(0.54e-12)
    assert design.hold_capacitance(FACTS) == max(bounds.values())
    assert SIZES.ch >= design.hold_capacitance(FACTS)


def test_stage_currents_from_the_mirror_units():
    currents = design.stage_currents(SIZES)
    assert currents == pytest.approx({"tail": 6e-6, "tail_p": 6e-6, "top": 9e-6, "fold": 9e-6, "output": 12e-6,
                                      "bleed": 0.25e-6})


def test_chosen_sizes_meet_their_hand_bounds():
    # hand crossover of each pair alone at 85 C with CH high, reset stack against t_rst / (9.5 CH)
    for kind in ("nmos", "pmos"):
        design.check("crossover", design.crossovers(SIZES, FACTS, CH_HIGH)[design.HOT, kind])
    assert SIZES.miller == pytest.approx(design.miller_capacitance(
        sum(design.pair_gms(SIZES, FACTS, design.ROOM).values()),
        design.weak_gm(SIZES.output_units * SIZES.bias_unit_current, design.ROOM, FACTS.slope_factor), 1e-12))
    stack = design.switch_resistance(FACTS, "nmos", SIZES.units["reset"], stacked=2)
    design.check("reset_resistance", stack, SIZES.ch)
    design.check("md_gate", design.md_gate_headroom(FACTS, design.LIFT_FLOOR))
    headroom, saturation = design.m1_headroom(FACTS, SIZES)
    assert headroom > saturation
    bound = design.leakage_bound(FACTS, design.devices_on_ch(SIZES), 0.02)
    design.check("leak_droop", design.droop(bound, SIZES.ch))


@pytest.mark.parametrize("quantity, limit", [("crossover", 6e6), ("lift", 0.2), ("md_gate", 0.3)])
def test_just_under_a_floor_fails(quantity, limit):
    assert design.check(quantity, limit * (1 + 1e-6)) == limit * (1 + 1e-6)
    with pytest.raises(design.SizingError, match="past its bound"):
        design.check(quantity, limit * (1 - 1e-6))


@pytest.mark.parametrize("quantity, limit", [("lift_rise", 0.05), ("leak_droop", 1e-3),
                                             ("reset_resistance", 1e-6 / (9.5 * 1e-12))])
def test_just_over_a_ceiling_fails(quantity, limit):
    design.check(quantity, limit * (1 - 1e-6), ch=1e-12)
    with pytest.raises(design.SizingError, match="past its bound"):
        design.check(quantity, limit * (1 + 1e-6), ch=1e-12)


@pytest.mark.parametrize("value", [None, "0.3", math.nan, math.inf, True])
def test_garbled_figure_fails(value):
    with pytest.raises(design.SizingError):
        design.check("lift", value)


def test_unknown_bound_and_kit_fail():
    with pytest.raises(design.SizingError, match="no bound"):
        design.check("gain", 1.0)
    with pytest.raises(design.SizingError, match="kit 'nokit'"):
        design.size("nokit")


@pytest.mark.parametrize("arguments", [{"ch": 0.49e-12}, {"ch": -1e-12}, {"k": -4}, {"k": 0}, {"load": -1e-12},
                                       {"ch": "1p"}, {"ch": math.nan}])
def test_garbled_sizing_input_fails(arguments):
    with pytest.raises(design.SizingError):
        design.size("sky130", **arguments)


def test_ch_just_over_the_bound_is_taken():
    needed = design.hold_capacitance(FACTS)
    assert design.size("sky130", ch=needed * (1 + 1e-6)).ch == needed * (1 + 1e-6)
    with pytest.raises(design.SizingError, match="under"):
        design.size("sky130", ch=needed * (1 - 1e-6))


# equations against ngspice

def pair_gm_by_temperature(folder, level, kind):
    """gm of side a of one pair in read, tt, at each corner temperature in one run."""
    control = []
    for celsius in design.TEMPERATURES:
        name = f"gm{int(celsius) + 40}"
        control += [f"option temp={celsius}", "op",
                    f"let {name} = {' + '.join(device(unit, kind, 'gm') for unit in SIDE_A[kind])}", f"print {name}"]
    values = simulate(folder, "tt", 27, phase("read", level, level), control)
    return {celsius: values[f"gm{int(celsius) + 40}"] for celsius in design.TEMPERATURES}


@pytest.fixture(scope="module")
def pair_gm(tmp_path_factory):
    # one pair conducting at either end of the range
    return {kind: pair_gm_by_temperature(tmp_path_factory.mktemp(kind), level, kind)
            for level, kind in ((FACTS.vin_hi, "nmos"), (FACTS.vin_lo, "pmos"))}


@pytest.mark.parametrize("celsius", [design.ROOM, design.HOT])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_input_pair_gm(pair_gm, kind, celsius):
    gm = pair_gm[kind][celsius]
    hand = design.pair_gms(SIZES, FACTS, celsius)[kind]
    assert near(gm, hand), f"{kind} pair gm {gm * 1e6:.2f} uS against {hand * 1e6:.2f} uS by hand"


@pytest.mark.parametrize("celsius", design.TEMPERATURES)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_crossover_from_operating_point_gm1(pair_gm, kind, celsius):
    # f_c = K gm1 / (2 pi CH) with gm1 from the operating point, tt, CH high
    simulated = design.crossover(SIZES.k, pair_gm[kind][celsius], CH_HIGH)
    hand = design.crossovers(SIZES, FACTS, CH_HIGH)[celsius, kind]
    assert near(simulated, hand), f"f_c {simulated / 1e6:.2f} MHz against {hand / 1e6:.2f} MHz by hand"
    design.check("crossover", simulated)


def test_mirror_currents_and_output_stage(tmp_path):
    values = simulate(tmp_path, "tt", 27, phase("read", 0.9, 0.9),
                      ["op"] + [f"print {device(name, kind, part)}" for name, kind, part in
                                [("ant", "nmos", "id"), ("ano", "nmos", "id"), ("ano", "nmos", "gm"),
                                 ("anz", "nmos", "gds"), ("rs1", "nmos", "id"), ("aina1", "nmos", "gm"),
                                 ("aina2", "nmos", "gm"), ("aipa1", "pmos", "gm"), ("aipa2", "pmos", "gm")]])
    currents = design.stage_currents(SIZES)
    assert near(values[device("ant", "nmos", "id")], currents["tail"], MIRROR_TOLERANCE)
    assert near(values[device("ano", "nmos", "id")], currents["output"], MIRROR_TOLERANCE)
    # read sink of the bleed
    assert near(values[device("rs1", "nmos", "id")], currents["bleed"], MIRROR_TOLERANCE)

    # nulling device above 1 / gm2, so its zero lies in the left half-plane
    gm2 = values[device("ano", "nmos", "gm")]
    assert 1 / values[device("anz", "nmos", "gds")] > 1 / gm2
    hand_gm2 = design.inversion_gm(FACTS, "tt", 27, currents["output"], SIZES.units["output"])
    assert near(gm2, hand_gm2), f"gm2 {gm2 * 1e6:.1f} uS against {hand_gm2 * 1e6:.1f} uS by hand"



# listed miss: the hand rule leaves out the left-half-plane zero of the nulling
# device, and the read loop's measured phase margin is at least 66 degrees
@pytest.mark.xfail(strict=True, reason="listed miss misses:design_peakdet_miller")
def test_miller_plate_against_the_simulated_gms(tmp_path):
    values = simulate(tmp_path, "tt", 27, phase("read", 0.9, 0.9),
                      ["op"] + [f"print {device(name, kind, 'gm')}" for name, kind in
                                [("ano", "nmos"), ("aina1", "nmos"), ("aina2", "nmos"), ("aipa1", "pmos"),
                                 ("aipa2", "pmos")]])
    gm2 = values[device("ano", "nmos", "gm")]
    gm1 = sum(values[device(name, kind, "gm")] for name, kind in
              [("aina1", "nmos"), ("aina2", "nmos"), ("aipa1", "pmos"), ("aipa2", "pmos")])
    drawn = SIZES.miller_side ** 2 * FACTS.mim_density
    needed = design.miller_capacitance(gm1, gm2, 1e-12)
    assert drawn >= needed, f"Miller plate {drawn * 1e15:.0f} fF under the {needed * 1e15:.0f} fF needed"


@pytest.mark.parametrize("level", [0.3, 1.5])
def test_leakage_on_ch_at_ff_85c(tmp_path, level):
    values = simulate(tmp_path, "ff", 85, phase("read", level, level), ["op", "print i(vch) v(out)"])
    leakage, offset = abs(values["i(vch)"]), abs(values["v(out)"] - level)
    bound = design.leakage_bound(FACTS, design.devices_on_ch(SIZES), offset)
    assert leakage <= bound
    design.check("leak_droop", design.droop(leakage, SIZES.ch))


def sweep_write(folder, corner, celsius, level=FACTS.vin_hi):
    """Write phase with CH and the input at level and a current driven into X
    from below zero; figures with no current into X and where M1 passes the peak
    current, then the read sink in read."""
    peak = SIZES.m1_peak
    saved = [device(name, kind, "id") for name, kind in [("wb1", "nmos"), ("wb2", "nmos"), ("ka1", "pmos"),
                                                         ("kb1", "pmos"), ("kb2", "pmos"), ("pu1", "pmos"),
                                                         ("ka2", "pmos")]]
    gms = {kind: [device(name, kind, "gm") for name in names] for kind, names in SIDE_A.items()}
    control = [f"save all {' '.join(saved + gms['nmos'] + gms['pmos'])}", "dc ix -1u 12u 0.25u",
               "let headroom = v(md) - v(lift)", "let drop = v(m1d) - v(ch)", f"let mn = {saved[0]} + {saved[1]}",
               f"let md = abs({saved[2]}) + abs({saved[6]})", f"let m1 = abs({saved[3]}) + abs({saved[4]})", f"let bleed = abs({saved[5]})",
               f"let gm_nmos = {' + '.join(gms['nmos'])}", f"let gm_pmos = {' + '.join(gms['pmos'])}",
               "meas dc lift_low find v(lift) at=0", "meas dc m1_largest max i(vch)"]
    control += [f"meas dc {name} find {what} when i(vch)={peak}" for name, what in
                [("lift_peak", "v(lift)"), ("md_gate", "headroom"), ("s1_drop", "drop"), ("mn_peak", "mn"),
                 ("md_peak", "md"), ("m1_peak", "m1"), ("bleed_peak", "bleed"), ("gm_nmos", "gm_nmos"),
                 ("gm_pmos", "gm_pmos")]]
    control += ["alter ix dc=0", "alter vwr dc=0", f"alter vrd dc={FACTS.vdd}", "op",
                f"let sink = abs({device('rs1', 'nmos', 'id')})", "print sink"]
    return simulate(folder, corner, celsius, phase("write", level, level) + ["ix 0 x 0"], control)


# corner, temperature, CH and input level
SWEEPS = [("ss", design.COLD, FACTS.vin_hi), ("ff", design.HOT, FACTS.vin_hi),
          ("ss", design.HOT, FACTS.vin_hi - 0.05), ("ss", design.HOT, FACTS.vin_lo + 0.05),
          ("ff", design.HOT, FACTS.vin_hi - 0.05), ("ff", design.HOT, FACTS.vin_lo + 0.05),
          ("tt", design.ROOM, 0.9), ("ss", design.COLD, 0.9)]


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    # one folder and one ngspice thread a run, the runs side by side
    folders = [tmp_path_factory.mktemp(f"{corner}{int(celsius)}") for corner, celsius, _ in SWEEPS]
    with ThreadPoolExecutor(min(len(SWEEPS), len(os.sched_getaffinity(0)))) as pool:
        results = pool.map(lambda case: sweep_write(case[0], *case[1]), zip(folders, SWEEPS))
        return dict(zip(SWEEPS, results))


def test_lifted_node_and_write_path_at_ss_cold(sweeps):
    values = sweeps["ss", design.COLD, FACTS.vin_hi]
    units = SIZES.units
    assert values["m1_largest"] >= SIZES.m1_peak
    design.check("lift_rise", values["lift_peak"] - values["lift_low"])
    design.check("md_gate", values["md_gate"])
    hand_drop = design.s1_drop(FACTS, SIZES)
    assert near(values["s1_drop"], hand_drop), f"S1 drop {values['s1_drop'] * 1e3:.1f} mV against {hand_drop * 1e3:.1f}"
    assert near(values["bleed_peak"], design.stage_currents(SIZES)["bleed"], MIRROR_TOLERANCE)
    hand_lift = design.lifted_node(FACTS, units["lift_ref"], units["follower"], "ss", design.COLD)
    ratio = values["m1_peak"] / values["md_peak"]
    problems = [f"{name} {simulated:.4g} against {hand:.4g} by hand" for name, simulated, hand, tolerance in
                [("lift", values["lift_low"], hand_lift, TOLERANCE),
                 ("M1 / Md", ratio, SIZES.k * FACTS.pair_mirror["nmos"], MIRROR_TOLERANCE),
                 ("Mn", values["mn_peak"], design.write_currents(SIZES, FACTS)["mn"], MIRROR_TOLERANCE)]
                if not near(simulated, hand, tolerance)]
    assert not problems, "; ".join(problems)


# listed miss: the hand figure takes Md's source-gate voltage from the 1 um
# long device, about 0.12 V above that of Md itself at L = 0.25 um
@pytest.mark.xfail(strict=True, reason="listed miss misses:design_peakdet_md_gate")
def test_md_gate_headroom_by_hand_at_ss_cold(sweeps):
    values = sweeps["ss", design.COLD, FACTS.vin_hi]
    hand = design.md_gate_headroom(FACTS, values["lift_low"])
    assert near(values["md_gate"], hand), f"md above lift {values['md_gate']:.4g} against {hand:.4g} by hand"


def test_lifted_node_at_ff_hot(sweeps):
    values = sweeps["ff", design.HOT, FACTS.vin_hi]
    design.check("lift", values["lift_low"])
    design.check("lift_rise", values["lift_peak"] - values["lift_low"])
    hand = design.lifted_node(FACTS, SIZES.units["lift_ref"], SIZES.units["follower"], "ff", design.HOT)
    assert near(values["lift_low"], hand), f"lift {values['lift_low']:.4f} V against {hand:.4f} V by hand"


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("kind, level", [("nmos", FACTS.vin_hi - 0.05), ("pmos", FACTS.vin_lo + 0.05)])
def test_write_crossover_of_each_pair_at_85c(sweeps, corner, kind, level):
    # gm1 of the one pair and M1 / Md as simulated where M1 passes the peak current, CH high
    values = sweeps[corner, design.HOT, level]
    ratio = values["m1_peak"] / values["md_peak"]
    simulated = design.crossover(ratio, values[f"gm_{kind}"], CH_HIGH)
    design.check("crossover", simulated)


@pytest.mark.parametrize("corner, celsius", [("tt", design.ROOM), ("ss", design.COLD)])
def test_bleed_against_its_read_sink(sweeps, corner, celsius):
    # bleed on md where M1 passes the peak current, against the sink on X in read, both at 0.9 V;
    # M1 switches on within one step of the sweep, so the turn-on point itself is not sampled
    values = sweeps[corner, celsius, 0.9]
    assert near(values["sink"], values["bleed_peak"], MIRROR_TOLERANCE), \
        f"read sink {values['sink'] * 1e9:.1f} nA against the bleed {values['bleed_peak'] * 1e9:.1f} nA"


def test_reset_resistance_at_ss_cold(tmp_path):
    # CH 10 mV above vrst, reset phase
    vrst = FACTS.vin_lo - 0.05
    values = simulate(tmp_path, "ss", -40, phase("reset", vrst + 0.01, FACTS.vin_lo), ["op", "print i(vch)"])
    simulated = 0.01 / -values["i(vch)"]
    hand = design.switch_resistance(FACTS, "nmos", SIZES.units["reset"], stacked=2)
    assert near(simulated, hand), f"reset stack {simulated / 1e3:.2f} kOhm against {hand / 1e3:.2f} kOhm by hand"
    design.check("reset_resistance", simulated, SIZES.ch)


def test_bleed_shortfall_and_its_read_twin(tmp_path):
    # write: in - ch where M1 starts to pass current; read: out - ch
    level = 0.9
    control = ["dc vin 0.88 0.94 0.0005", f"meas dc turn_on find v(in) when i(vch)=1e-9"]
    write = simulate(tmp_path, "tt", 27, phase("write", level, level), control)
    shortfall = write["turn_on"] - level
    read_folder = tmp_path / "read"
    read_folder.mkdir()
    names = [("aina1", "nmos"), ("aina2", "nmos"), ("aipa1", "pmos"), ("aipa2", "pmos")]
    read = simulate(read_folder, "tt", 27, phase("read", level, level),
                    ["op", "print v(out)"] + [f"print {device(name, kind, 'gm')}" for name, kind in names])
    gm1 = sum(read[device(name, kind, "gm")] for name, kind in names)
    hand = design.bleed_shortfall(design.stage_currents(SIZES)["bleed"], gm1)
    assert near(shortfall, hand), f"write shortfall {shortfall * 1e3:.2f} mV against {hand * 1e3:.2f} mV by hand"
    raised = read["v(out)"] - level
    assert near(raised, shortfall), f"read raise {raised * 1e3:.2f} mV against the shortfall {shortfall * 1e3:.2f} mV"
