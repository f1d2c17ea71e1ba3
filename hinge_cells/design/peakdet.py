import math
from dataclasses import dataclass, field

from hinge_cells import kits

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SHAPER_ORDER = 4
PEAKING = 500e-9
ARMED_WAIT = 10e-6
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
OUTPUT_CURRENT = 12e-6
REFERENCE = 1e-6
REFERENCE_UNITS = 2
HOT = 85.0
COLD = -40.0
ROOM = 27.0
TEMPERATURES = (COLD, ROOM, HOT)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    w: float
    l: float
    fingers: int = 2

    @property
    def squares(self):
        return self.w * self.fingers / self.l


@dataclass(frozen=True)
class Facts:
    """Kit figures the sizing reads, kept in the kit module: supply and range,
    MIM density and its low corner, the charge that entering the read phase
    puts on CH per volt of the phase signals at tt (the plan's Cgd of M1 times
    its gate swing), the weak-inversion slope factor of long
    devices and the one that gives the input pairs' gm at their bias, M1's
    share of K where each pair conducts alone, the off currents of a 1/1
    device at ff 85 C with the range across it, the on conductance of a short
    switch per square at ss -40 C (a pmos with its source at the top of the
    range, and one with its source at the supply), the long-channel gate voltages at 0.25 uA a
    square, the specific current 2 n mu Cox (kT/q)^2 of a long nmos per square,
    by corner and temperature, from its gm / Id at 4 uA a square, the current
    of one bias unit mirrored from the 1 uA reference, and the off current of a
    1/1 device on CH in read, whose gate sits the range's margin beyond its
    source."""
    vdd: float
    vin_lo: float
    vin_hi: float
    mim_density: float
    mim_density_low: float
    slope_factor: float
    pair_slope: dict
    pair_mirror: dict
    leak_on_ch: float
    entry_coupling: float
    off_current: dict
    switch_conductance: dict
    vsg_cold: float
    specific_current: dict
    bias_unit: float
    off_current_held: dict


@dataclass(frozen=True)
class Choice:
    """What the sizing leaves to the designer on each kit: the mirror ratio K,
    the creep budget of the armed wait, the units that differ from UNITS, the
    Miller rule's margin, whether S1 sits in the source of Md and M1, and the
    number of bias units in series in the bleed and its read sink."""
    k: int
    creep: float
    units: dict = field(default_factory=dict)
    miller_margin: float = MILLER_MARGIN
    source_switch: bool = False
    bleed_stack: int = 2


UNITS = {
    "bias_n": Unit(1.0, 2.0), "bias_p": Unit(1.0, 2.0),
    "cascode_bias": Unit(0.42, 4.0, 1),
    "input_n": Unit(1.0, 0.5), "input_p": Unit(2.0, 0.25),
    "cascode_p": Unit(2.0, 0.5), "cascode_n": Unit(2.0, 0.5),
    "output": Unit(2.0, 0.5, 4), "nulling": Unit(0.42, 0.7, 1),
    "lift_ref": Unit(0.42, 4.0, 1), "follower": Unit(2.0, 0.5), "shunt": Unit(2.0, 0.15),
    "write_n": Unit(1.0, 0.8), "write_p": Unit(1.0, 0.25),
    "switch_n": Unit(0.42, 0.15, 1), "switch_p": Unit(0.84, 0.15, 1), "x_floor": Unit(2.0, 0.15),
    "signal_n": Unit(0.42, 0.15, 1), "signal_p": Unit(0.84, 0.15, 1),
    "s1_outer": Unit(0.42, 0.15, 1), "s1_outer_n": Unit(0.42, 0.15, 1),
    "s1_inner": Unit(0.42, 0.15), "s1_inner_n": Unit(0.42, 0.15),
    "s1_dummy": Unit(0.42, 0.15, 1), "s1_dummy_n": Unit(0.42, 0.15, 1), "source_switch": Unit(1.05, 0.15, 4),
    "tie_n": Unit(0.42, 1.0, 1), "tie_p": Unit(0.42, 1.0, 1),
    "reset": Unit(0.42, 0.15, 1),
    "logic_n": Unit(0.42, 0.15, 1), "logic_p": Unit(0.84, 0.15, 1),
    "detect_n": Unit(0.15, 8.0, 1),
}

CHOICES = {
    # the switches on N and between X and Mdn pass the signal between 0.8 V and 1.0 V, where a
    # minimum nfet and pfet are both near threshold at ss -40 C, so they are five times as wide.
    # S1 sits in the source of Md and M1, where it always has the full supply on its gate: a
    # series switch on M1's drain held that node up to 0.3 V above CH there and emptied it into
    # CH after the peak. The bleed and its read sink are one bias unit each (500 nA), twice the
    # current that raises md near turn-off with two in series; a 2.5 % pulse's held value still
    # steps by a few mV, because md's pole lies under the write loop's crossover near a small peak
    "sky130": Choice(k=1, creep=0.5e-3, units={
        "signal_n": Unit(1.05, 0.15, 2), "signal_p": Unit(1.05, 0.15, 4)}, source_switch=True, bleed_stack=1),
    # K = 2 keeps the tails within the supply row at 1.2 V; wider input units with
    # 2 um2 of gate a side for their gm / Id; M1 at L = 0.5 for its output conductance;
    # a smaller output device, whose gate then sits where the folded cascode keeps its gain
    # at ff 85 C; a long nmos half in S1's outer switch, which leaks from CH once S1 opens.
    # That output device runs in moderate inversion, well under the weak-inversion gm2 of the
    # Miller rule, and the read loop needs a margin of 4.5 for 60 degrees at ff -40 C
    "sg13g2": Choice(k=2, creep=0.6e-3, units={
        "input_n": Unit(2.0, 0.25), "input_p": Unit(2.0, 0.25), "write_p": Unit(1.0, 0.5),
        "output": Unit(1.0, 0.5, 2), "s1_outer_n": Unit(0.42, 0.5, 1)}, miller_margin=4.5),
}
KNOWN = tuple(CHOICES)


def facts_of(kit_name):
    if kit_name not in CHOICES:
        raise SizingError(f"no sizing facts for kit {kit_name!r}, only for {', '.join(KNOWN)}")
    return Facts(**kits.get(kit_name).sizing)


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{what} must be a positive number, not {value!r}")
    return value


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
    source_switch: bool = False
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
    read-entry step, each within its share of the droop."""
    return {"thermal": BOLTZMANN * (HOT + 273.15) / KT_NOISE ** 2,
            "leakage": facts.leak_on_ch * HOLD_TIME / LEAK_DROOP,
            "step": facts.entry_coupling * facts.vdd / STEP_DROOP}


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
    """Mirror outputs as drawn, units times the bias unit current; the read sink
    is a stack on the reference's gate with little drain voltage, so it takes
    its share of the reference."""
    unit = sizes.bias_unit_current
    return {"tail": sizes.tail_units * unit, "tail_p": sizes.tail_p_units * unit, "top": sizes.top_units * unit,
            "fold": sizes.fold_units * unit,
            "output": sizes.output_units * unit, "bleed": unit / sizes.counts["bleed_stack"],
            "sink": REFERENCE / REFERENCE_UNITS / sizes.counts["bleed_stack"]}


def miller_capacitance(gm1, gm2, load, margin=MILLER_MARGIN):
    """Second pole gm2 / CL at margin times the unity-gain frequency gm1 / Cc,
    2.2 unless the kit's choice says otherwise."""
    return margin * gm1 * load / gm2


def switch_resistance(facts, kind, unit, stacked=1):
    """On resistance at ss -40 C of equal switches in series."""
    return stacked / (facts.switch_conductance[kind] * unit.squares)


def reset_resistance_max(ch):
    return RESET_TIME / (RESET_SETTLE * ch)


def leakage_bound(facts, devices, offset, celsius=HOT):
    """Leakage on CH with the offset across every device on it: the held off
    current of a 1/1 device scaled by squares and by 1 - exp(-offset / kT/q).
    It leaves out the gate and junction currents."""
    fraction = 1 - math.exp(-offset / thermal_voltage(celsius))
    return sum(facts.off_current_held[kind] * unit.squares * fraction for kind, unit in devices)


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
    """Drop across S1 at the peak current, ss -40 C. In the source of Md and M1
    it carries both currents with the full supply on its gate; as S1A and S1B
    in series with CH at vin_hi the nmos halves have 0.3 V of gate drive and
    are left out."""
    units = sizes.units
    if sizes.source_switch:
        return sizes.m1_peak * (1 + 1 / sizes.k) * switch_resistance(facts, "pmos_supply", units["source_switch"])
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


def m1_squares(sizes):
    return sizes.units["write_p"].squares * sizes.counts["md"] * sizes.k


def armed_creep(facts, sizes):
    """Rise of CH over the armed wait when M1 is off with its gate at VDD and
    its off current goes into CH, the range across it."""
    return facts.off_current["pmos"] * m1_squares(sizes) * ARMED_WAIT / sizes.ch


def size(kit_name, ch=None, k=None, load=1e-12):
    facts = facts_of(kit_name)
    choice = CHOICES[kit_name]
    needed = hold_capacitance(facts)
    ch = math.ceil(needed / 1e-14 - 1e-6) * 1e-14 if ch is None else ch
    k = choice.k if k is None else k
    for value, what in ((ch, "CH"), (k, "the mirror ratio K"), (load, "the load")):
        positive(value, what)
    if ch < needed:
        raise SizingError(f"CH of {ch * 1e12:.3g} pF is under the {needed * 1e12:.3g} pF that the hold needs")
    m1_peak = write_peak_current(ch, facts)

    # each input pair alone meets the crossover at 85 C with CH at its high corner
    bias = facts.bias_unit
    ch_high = ch * facts.mim_density / facts.mim_density_low
    gm1_needed = 2 * math.pi * WRITE_CROSSOVER * ch_high / k
    tails = {kind: even_units(2 * gm1_needed / facts.pair_mirror[kind] * slope * thermal_voltage(HOT), bias)
             for kind, slope in facts.pair_slope.items()}
    tail_units, tail_p_units = tails["nmos"], tails["pmos"]

    # folding sources carry half the nmos tail and the branch, the sinks add half the pmos tail
    top_units = even_units(1.5 * tail_units * bias, bias)
    fold_units = even_units((top_units - tail_units / 2 + tail_p_units / 2) * bias, bias)
    output_units = even_units(OUTPUT_CURRENT, bias)

    sizes = Sizes(
        kit=kit_name, ch=ch, ch_side=mim_side(ch, facts.mim_density), m1_peak=m1_peak, k=k,
        bias_unit_current=bias, tail_units=tail_units, tail_p_units=tail_p_units, top_units=top_units,
        fold_units=fold_units, output_units=output_units, gm1_min=0.0, crossover={}, miller=0.0, miller_side=0.0,
        reset_resistance_max=reset_resistance_max(ch), source_switch=choice.source_switch,
        units={**UNITS, **choice.units},
        counts={"input": 2, "write_n": 2, "md": 2, "bleed_stack": choice.bleed_stack, "release_stack": 2,
                "detector": 0},
        plates={"follower": 2.0, "lift": 10.0, "release": 6.0},
    )
    # the x detector opens S1 and takes M1's drain to the lifted node where M1's
    # off current would lift CH past the creep budget over the armed wait
    sizes.counts["detector"] = int(armed_creep(facts, sizes) > choice.creep)
    sizes.crossover = {celsius: min(crossovers(sizes, facts, ch_high)[celsius, kind] for kind in ("nmos", "pmos"))
                       for celsius in TEMPERATURES}
    sizes.gm1_min = min(pair_gms(sizes, facts, HOT).values())
    gm2 = weak_gm(output_units * bias, ROOM, facts.slope_factor)
    gms = pair_gms(sizes, facts, ROOM)
    sizes.miller = miller_capacitance(gms["nmos"] + gms["pmos"], gm2, load, choice.miller_margin)
    sizes.miller_side = mim_side(sizes.miller, facts.mim_density)
    return sizes


def devices_on_ch(sizes):
    """Kind and unit of every device with a terminal on CH in the read phase."""
    units = sizes.units
    if sizes.source_switch:
        return [("pmos", units["write_p"])] * (sizes.counts["md"] * sizes.k) + [("nmos", units["reset"])]
    return [("pmos", units["s1_inner"]), ("nmos", units["s1_inner_n"]), ("pmos", units["s1_dummy"]),
            ("nmos", units["s1_dummy_n"]), ("nmos", units["reset"])]


FACTS = {name: facts_of(name) for name in KNOWN}
