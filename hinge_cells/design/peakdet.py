import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SHAPER_ORDER = 4
PEAKING = 500e-9
WRITE_CROSSOVER = 6e6
KT_NOISE = 1e-4
HOLD_TIME = 20e-6
LEAK_DROOP = 1e-3
STEP_DROOP = 1e-3
RESET_TIME = 1e-6
RESET_SETTLE = 9.5
LIFT_FLOOR = 0.2
LIFT_RISE = 0.05
MD_GATE_FLOOR = 0.3
MILLER_MARGIN = 2.2
HOT = 85.0
COLD = -40.0
ROOM = 27.0
TEMPERATURES = (COLD, ROOM, HOT)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Facts:
    """Kit figures the sizing reads: supply and range, MIM density and its
    low corner, the weak-inversion slope factor of long devices and the one
    that gives the input pairs' gm at their bias, M1's share of K where each
    pair conducts alone, the off currents of a 1/1 device at ff 85 C
    with the range across it, the on conductance of a short switch per square
    at ss -40 C, the long-channel gate voltages at 0.25 uA a square and the
    specific current 2 n mu Cox (kT/q)^2 of a long nmos per square, by corner and
    temperature, from its gm / Id at 4 uA a square."""
    vdd: float
    vin_lo: float
    vin_hi: float
    mim_density: float
    mim_density_low: float
    slope_factor: float
    pair_slope: dict
    pair_mirror: dict
    leak_on_ch: float
    m1_gate_overlap: float
    off_current: dict
    switch_conductance: dict
    vsg_cold: float
    specific_current: dict


FACTS = {
    "sky130": Facts(vdd=1.8, vin_lo=0.3, vin_hi=1.5, mim_density=2.0e-15, mim_density_low=1.78e-15,
                    slope_factor=1.4, pair_slope={"nmos": 1.7, "pmos": 2.2}, pair_mirror={"nmos": 0.78, "pmos": 1.0},
                    leak_on_ch=50e-12, m1_gate_overlap=0.3e-15,
                    off_current={"nmos": 2.3e-12, "pmos": 0.44e-12},
                    switch_conductance={"nmos": 129e-6, "pmos": 23.3e-6},
                    vsg_cold=1.17,
                    specific_current={("ss", COLD): 0.75e-6, ("tt", ROOM): 0.98e-6, ("ff", HOT): 1.2e-6}),
}
KNOWN = tuple(FACTS)


def facts_of(kit_name):
    if kit_name not in FACTS:
        raise SizingError(f"no sizing facts for kit {kit_name!r}, only for {', '.join(KNOWN)}")
    return FACTS[kit_name]


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{what} must be a positive number, not {value!r}")
    return value


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    fingers: int = 2

    @property
    def squares(self):
        return self.w * self.fingers / self.l


@dataclass
class Sizes:
    kit: str
    ch: float
    ch_side: float
    m1_peak: float
    k: int
    bias_unit_current: float
    tail_units: int
    tail_p_units: int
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


def hold_bounds(facts):
    """Least CH for kT/C at 85 C, for the leakage over the hold and for the
    read-entry step."""
    return {"thermal": BOLTZMANN * (HOT + 273.15) / KT_NOISE ** 2,
            "leakage": facts.leak_on_ch * HOLD_TIME / LEAK_DROOP,
            "step": facts.m1_gate_overlap * facts.vdd / STEP_DROOP}


def hold_capacitance(facts):
    return max(hold_bounds(facts).values())


def write_peak_current(ch, facts):
    return ch * unit_pulse_slope() * (facts.vin_hi - facts.vin_lo)


def weak_gm(current, celsius, slope_factor):
    return current / (slope_factor * thermal_voltage(celsius))


def crossover(k, gm1, ch):
    return k * gm1 / (2 * math.pi * ch)


def first_stage_gm(tail, celsius, slope_factor, pairs=1):
    """Each conducting pair at its tail current, each device at half of it."""
    return pairs * weak_gm(tail / 2, celsius, slope_factor)


def pair_gms(sizes, facts, celsius):
    """gm of the nmos and the pmos input pair, each alone, at its tail."""
    unit = sizes.bias_unit_current
    return {"nmos": first_stage_gm(sizes.tail_units * unit, celsius, facts.pair_slope["nmos"]),
            "pmos": first_stage_gm(sizes.tail_p_units * unit, celsius, facts.pair_slope["pmos"])}


def crossovers(sizes, facts, ch=None):
    """f_c with the nmos pair alone, the pmos pair alone and both, at each
    corner temperature. Where one pair conducts alone M1 passes pair_mirror
    times K of Md's current: at the top of the range M1 has 0.84 V less across
    it than the diode Md, and its output conductance costs a fifth of K."""
    ch = sizes.ch if ch is None else ch
    result = {}
    for celsius in TEMPERATURES:
        gms = pair_gms(sizes, facts, celsius)
        for name in ("nmos", "pmos"):
            result[celsius, name] = crossover(sizes.k * facts.pair_mirror[name], gms[name], ch)
        result[celsius, "both"] = crossover(sizes.k, gms["nmos"] + gms["pmos"], ch)
    return result


def stage_currents(sizes):
    """Mirror outputs as drawn, units times the bias unit current."""
    unit = sizes.bias_unit_current
    return {"tail": sizes.tail_units * unit, "tail_p": sizes.tail_p_units * unit, "top": sizes.top_units * unit,
            "fold": sizes.fold_units * unit,
            "output": sizes.output_units * unit, "bleed": unit / sizes.counts["bleed_stack"]}


def miller_capacitance(gm1, gm2, load):
    """Second pole gm2 / CL at 2.2 times the unity-gain frequency gm1 / Cc."""
    return MILLER_MARGIN * gm1 * load / gm2


def switch_resistance(facts, kind, unit, stacked=1):
    """On resistance at ss -40 C of equal switches in series."""
    return stacked / (facts.switch_conductance[kind] * unit.squares)


def reset_resistance_max(ch):
    return RESET_TIME / (RESET_SETTLE * ch)


def leakage_bound(facts, devices, offset, celsius=HOT):
    """Leakage on CH if every device on it were at zero gate drive with the
    offset across it: the off current of a 1/1 device scaled by squares and by
    1 - exp(-offset / kT/q). The real gates sit beyond their sources, so this
    is a bound, not an estimate."""
    fraction = 1 - math.exp(-offset / thermal_voltage(celsius))
    return sum(facts.off_current[kind] * unit.squares * fraction for kind, unit in devices)


def droop(leakage, ch, time=HOLD_TIME):
    return leakage * time / ch


def specific_current(facts, corner, celsius):
    if (corner, celsius) not in facts.specific_current:
        raise SizingError(f"no specific current for {corner} {celsius} C")
    return facts.specific_current[corner, celsius]


def inversion_coefficient(facts, corner, celsius, current, unit, count=1):
    return current / (specific_current(facts, corner, celsius) * unit.squares * count)


def source_overdrive(coefficient):
    """Pinch-off less source voltage over kT/q, 2 ln(exp(sqrt(IC)) - 1), from
    weak inversion through strong."""
    root = math.sqrt(coefficient)
    return 2 * (root + math.log(-math.expm1(-root)))


def lifted_node(facts, reference, follower, corner, celsius, current=1e-6):
    """Flipped voltage follower: the diode's gate voltage less the follower's,
    both at the same current. The long diode is in strong inversion (about
    10 uA a square) and the follower's source rides on the node, so the weak
    inversion n kT/q ln of the ratio of squares does not hold; referred to the
    source the slope factor drops out and the node is kT/q times the difference
    of the two source overdrives."""
    return thermal_voltage(celsius) * (
        source_overdrive(inversion_coefficient(facts, corner, celsius, current, reference))
        - source_overdrive(inversion_coefficient(facts, corner, celsius, current, follower)))


def inversion_gm(facts, corner, celsius, current, unit, count=1):
    """gm from weak through strong inversion, I / (n kT/q) times
    2 / (1 + sqrt(1 + 4 IC)); the output device runs near IC = 1, where the
    weak-inversion figure is half as large again."""
    coefficient = inversion_coefficient(facts, corner, celsius, current, unit, count)
    return weak_gm(current, celsius, facts.slope_factor) * 2 / (1 + math.sqrt(1 + 4 * coefficient))


def write_currents(sizes, facts):
    """Currents in Md, in Mn and Mdn, and into the lifted node, when M1 passes
    the peak current at the top of the range, where M1 carries pair_mirror
    times K of Md's current."""
    bleed = stage_currents(sizes)["bleed"]
    md = sizes.m1_peak / (sizes.k * facts.pair_mirror["nmos"])
    mn = md + bleed
    return {"md": md, "mn": mn, "dn": mn, "lift": 2 * mn}


def s1_drop(facts, sizes):
    """S1A and S1B in series at the peak current, ss -40 C; with CH at vin_hi
    the nmos halves have 0.3 V of gate drive and are left out."""
    units = sizes.units
    resistance = (switch_resistance(facts, "pmos", units["s1_outer"])
                  + switch_resistance(facts, "pmos", units["s1_inner"]))
    return sizes.m1_peak * resistance


def m1_headroom(facts, sizes):
    """What is left across M1 with CH at vin_hi, against the 4 kT/q of
    saturation in weak inversion at -40 C."""
    return facts.vdd - facts.vin_hi - s1_drop(facts, sizes), 4 * thermal_voltage(COLD)


def md_gate_headroom(facts, lift):
    """md above the lifted node at ss -40 C, with Md's source-gate voltage
    taken from the long-channel figure, which is higher than Md's own."""
    return facts.vdd - facts.vsg_cold - lift


def bleed_shortfall(bleed, gm1):
    """CH stops I_b / gm1 short of the input in write, and the read sink raises
    the read value by the same amount."""
    return bleed / gm1


# quantity: (sense, limit or None when it depends on CH)
LIMITS = {
    "crossover": ("least", WRITE_CROSSOVER),
    "lift": ("least", LIFT_FLOOR),
    "lift_rise": ("most", LIFT_RISE),
    "md_gate": ("least", MD_GATE_FLOOR),
    "leak_droop": ("most", LEAK_DROOP),
    "reset_resistance": ("most", None),
}


def check(quantity, value, ch=None):
    """Holds one figure against its bound and returns it; a figure past the
    bound or one that is not a number fails."""
    if quantity not in LIMITS:
        raise SizingError(f"no bound for {quantity!r}")
    sense, limit = LIMITS[quantity]
    if limit is None:
        limit = reset_resistance_max(positive(ch, "CH"))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{quantity} must be a number, not {value!r}")
    if (sense == "least" and value < limit) or (sense == "most" and value > limit):
        raise SizingError(f"{quantity} of {value:.4g} is past its bound of {limit:.4g} ({sense})")
    return value


def mim_side(capacitance, density, grid=0.005):
    side = math.sqrt(capacitance / density)
    return math.ceil(side / grid - 1e-9) * grid


def even_units(current, unit):
    return 2 * math.ceil(current / unit / 2 - 1e-9)


def size(kit_name, ch=1e-12, k=1, load=1e-12):
    facts = facts_of(kit_name)
    for value, what in ((ch, "CH"), (k, "the mirror ratio K"), (load, "the load")):
        positive(value, what)
    needed = hold_capacitance(facts)
    if ch < needed:
        raise SizingError(f"CH of {ch * 1e12:.3g} pF is under the {needed * 1e12:.3g} pF that the hold needs")
    m1_peak = write_peak_current(ch, facts)

    # each input pair alone meets the crossover at 85 C with CH at its high corner
    bias = 0.5e-6
    ch_high = ch * facts.mim_density / facts.mim_density_low
    gm1_needed = 2 * math.pi * WRITE_CROSSOVER * ch_high / k
    tails = {kind: even_units(2 * gm1_needed / facts.pair_mirror[kind] * slope * thermal_voltage(HOT), bias)
             for kind, slope in facts.pair_slope.items()}
    tail_units, tail_p_units = tails["nmos"], tails["pmos"]

    # folding sources carry half the nmos tail and the branch, the sinks add half the pmos tail
    top_units = even_units(1.5 * tail_units * bias, bias)
    fold_units = even_units((top_units - tail_units / 2 + tail_p_units / 2) * bias, bias)
    output_units = 24

    sizes = Sizes(
        kit=kit_name, ch=ch, ch_side=mim_side(ch, facts.mim_density), m1_peak=m1_peak, k=k,
        bias_unit_current=bias, tail_units=tail_units, tail_p_units=tail_p_units, top_units=top_units,
        fold_units=fold_units, output_units=output_units, gm1_min=0.0, crossover={}, miller=0.0, miller_side=0.0,
        reset_resistance_max=reset_resistance_max(ch),
        units={
            "bias_n": Unit(1.0, 2.0), "bias_p": Unit(1.0, 2.0),
            "cascode_bias": Unit(0.42, 4.0, 1),
            "input_n": Unit(1.0, 0.5), "input_p": Unit(2.0, 0.25),
            "cascode_p": Unit(2.0, 0.5), "cascode_n": Unit(2.0, 0.5),
            "output": Unit(2.0, 0.5, 4), "nulling": Unit(0.42, 0.7, 1),
            "lift_ref": Unit(0.42, 4.0, 1), "follower": Unit(2.0, 0.5), "shunt": Unit(2.0, 0.15),
            "write_n": Unit(1.0, 0.8), "write_p": Unit(1.0, 0.25),
            "switch_n": Unit(0.42, 0.15, 1), "switch_p": Unit(0.84, 0.15, 1), "x_floor": Unit(2.0, 0.15),
            "s1_outer": Unit(0.42, 0.15, 1), "s1_inner": Unit(0.42, 0.15), "s1_dummy": Unit(0.42, 0.15, 1),
            "tie_n": Unit(0.42, 1.0, 1), "tie_p": Unit(0.42, 1.0, 1),
            "reset": Unit(0.42, 0.15, 1),
            "logic_n": Unit(0.42, 0.15, 1), "logic_p": Unit(0.84, 0.15, 1),
        },
        counts={"input": 2, "write_n": 2, "md": 2, "bleed_stack": 2},
        plates={"follower": 2.0, "lift": 10.0, "release": 6.0},
    )
    sizes.crossover = {celsius: min(crossovers(sizes, facts, ch_high)[celsius, kind] for kind in ("nmos", "pmos"))
                       for celsius in TEMPERATURES}
    sizes.gm1_min = min(pair_gms(sizes, facts, HOT).values())
    gm2 = weak_gm(output_units * bias, ROOM, facts.slope_factor)
    gms = pair_gms(sizes, facts, ROOM)
    sizes.miller = miller_capacitance(gms["nmos"] + gms["pmos"], gm2, load)
    sizes.miller_side = mim_side(sizes.miller, facts.mim_density)
    return sizes


def devices_on_ch(sizes):
    """Kind and unit of every device with a terminal on CH in the read phase."""
    units = sizes.units
    return [("pmos", units["s1_inner"]), ("nmos", units["s1_inner"]), ("pmos", units["s1_dummy"]),
            ("nmos", units["s1_dummy"]), ("nmos", units["reset"])]
