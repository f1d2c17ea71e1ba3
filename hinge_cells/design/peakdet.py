import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SHAPER_ORDER = 4
PEAKING = 500e-9
WRITE_CROSSOVER = 12e6
KT_NOISE = 1e-4
HOLD_TIME = 20e-6
LEAK_DROOP = 1e-3
STEP_DROOP = 1e-3
RESET_TIME = 1e-6
RESET_SETTLE = 9.5
LIFT_FLOOR = 0.2
MD_GATE_FLOOR = 0.3
HOT = 85.0
COLD = -40.0


@dataclass(frozen=True)
class Facts:
    """Kit figures the sizing reads: supply and range, MIM density, the
    weak-inversion slope factor and the worst off currents on CH."""
    vdd: float
    vin_lo: float
    vin_hi: float
    mim_density: float
    slope_factor: float
    leak_on_ch: float
    m1_gate_overlap: float


FACTS = {
    "sky130": Facts(vdd=1.8, vin_lo=0.3, vin_hi=1.5, mim_density=2.0e-15, slope_factor=1.4,
                    leak_on_ch=50e-12, m1_gate_overlap=0.3e-15),
}


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    fingers: int = 2


@dataclass
class Sizes:
    kit: str
    ch: float
    ch_side: float
    m1_peak: float
    k: int
    bias_unit_current: float
    tail_units: int
    top_units: int
    fold_units: int
    output_units: int
    gm1_min: float
    crossover: dict
    miller: float
    miller_side: float
    reset_resistance_max: float
    units: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    plates: dict = field(default_factory=dict)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def unit_pulse_slope(order=SHAPER_ORDER, peaking=PEAKING):
    """Largest slope of a CR-RC^n pulse of unit peak, at t = (n - sqrt(n)) tau."""
    tau = peaking / order
    x = order - math.sqrt(order)
    return x ** (order - 1) * math.exp(-x) * (order - x) / (order ** order * math.exp(-order)) / tau


def hold_capacitance(facts):
    """Largest of kT/C at 85 C, the leakage over the hold and the read-entry step."""
    thermal = BOLTZMANN * (HOT + 273.15) / KT_NOISE ** 2
    leakage = facts.leak_on_ch * HOLD_TIME / LEAK_DROOP
    step = facts.m1_gate_overlap * facts.vdd / STEP_DROOP
    return max(thermal, leakage, step)


def weak_gm(current, celsius, slope_factor):
    return current / (slope_factor * thermal_voltage(celsius))


def crossover(k, gm1, ch):
    return k * gm1 / (2 * math.pi * ch)


def first_stage_gm(tail, celsius, slope_factor):
    """One pair conducting, each device at half the tail current."""
    return weak_gm(tail / 2, celsius, slope_factor)


def reset_resistance_max(ch):
    return RESET_TIME / (RESET_SETTLE * ch)


def miller_capacitance(gm1, gm2, load):
    """Second pole gm2 / CL at 2.2 times the unity-gain frequency gm1 / Cc."""
    return 2.2 * gm1 * load / gm2


def mim_side(capacitance, density, grid=0.005):
    side = math.sqrt(capacitance / density)
    return math.ceil(side / grid - 1e-9) * grid


def size(kit_name, ch=1e-12, k=4, load=1e-12):
    facts = FACTS[kit_name]
    needed = hold_capacitance(facts)
    if ch < needed:
        raise ValueError(f"CH of {ch * 1e12:.3g} pF is under the {needed * 1e12:.3g} pF that the hold needs")
    span = facts.vin_hi - facts.vin_lo
    m1_peak = ch * unit_pulse_slope() * span

    # first stage, one pair at 85 C meets the crossover
    bias = 0.5e-6
    gm1_needed = 2 * math.pi * WRITE_CROSSOVER * ch / k
    tail_units = 2 * math.ceil(gm1_needed * 2 * facts.slope_factor * thermal_voltage(HOT) / bias / 2)
    tail_units = max(tail_units, 4)
    tail = tail_units * bias
    gm1_min = first_stage_gm(tail, HOT, facts.slope_factor)
    corners = {temp: crossover(k, first_stage_gm(tail, temp, facts.slope_factor), ch) for temp in (COLD, 27.0, HOT)}

    # folding branches carry the nmos tail and half of it again
    top_units = tail_units + tail_units // 2
    fold_units = top_units
    output_units = 24
    gm2 = weak_gm(output_units * bias, 27.0, facts.slope_factor)
    gm1_both = 2 * first_stage_gm(tail, 27.0, facts.slope_factor)
    miller = miller_capacitance(gm1_both, gm2, load)

    return Sizes(
        kit=kit_name, ch=ch, ch_side=mim_side(ch, facts.mim_density), m1_peak=m1_peak, k=k,
        bias_unit_current=bias, tail_units=tail_units, top_units=top_units, fold_units=fold_units,
        output_units=output_units, gm1_min=gm1_min, crossover=corners, miller=miller,
        miller_side=mim_side(miller, facts.mim_density), reset_resistance_max=reset_resistance_max(ch),
        units={
            "bias_n": Unit(1.0, 2.0), "bias_p": Unit(1.0, 2.0),
            "cascode_bias": Unit(0.42, 4.0, 1),
            "input_n": Unit(0.5, 0.5), "input_p": Unit(0.5, 0.25),
            "cascode_p": Unit(2.0, 0.5), "cascode_n": Unit(2.0, 0.5),
            "output": Unit(2.0, 0.5, 4), "nulling": Unit(0.42, 0.7, 1),
            "lift_ref": Unit(0.42, 4.0, 1), "follower": Unit(2.0, 0.5), "shunt": Unit(2.0, 0.15),
            "write_n": Unit(0.5, 0.6), "write_p": Unit(1.0, 0.25),
            "switch_n": Unit(0.42, 0.15, 1), "x_floor": Unit(2.0, 0.15), "switch_p": Unit(0.84, 0.15, 1),
            "s1_outer": Unit(0.42, 0.15, 1), "tie_p": Unit(0.42, 1.0, 1), "tie_n": Unit(0.42, 1.0, 1), "s1_inner": Unit(0.42, 0.15), "s1_dummy": Unit(0.42, 0.15, 1),
            "reset": Unit(0.42, 0.15, 1),
            "logic_n": Unit(0.42, 0.15, 1), "logic_p": Unit(0.84, 0.15, 1),
        },
        counts={"input": 2, "write_n": 2, "md": 1, "bleed_stack": 2},
        plates={"miller": 12.0, "follower": 2.0, "lift": 10.0},
    )
