# bb_buffer predictions over corners
#
# Works out the operating point of a sized bb_buffer at each corner and
# temperature of the specification from the fitted tables of that corner:
# the core current, every branch current, the split of the tail between the
# pairs, the output quiescent current from the two translinear loops, the
# headroom of each stack, the small-signal figures and the loop gain of the
# follower. A device away from the fit's VDS of 0.6 V gets its VGS moved by
# (0.6 V − VDS)·gds/gm. Each corner and temperature is predicted in a worker
# process of its own.
import dataclasses
import math
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from troic import ekv
from troic import fit as fitting
from troic.device import Device, RangeError, TableError
from troic.sizing import loop, passives

# The specification's corners: MOS, resistor and capacitor library of each
CORNERS = (("tt", "mos_tt", "res_typ", "cap_typ"), ("ss", "mos_ss", "res_wcs", "cap_wcs"),
           ("ff", "mos_ff", "res_bcs", "cap_bcs"), ("sf", "mos_sf", "res_wcs", "cap_bcs"),
           ("fs", "mos_fs", "res_bcs", "cap_wcs"))
TEMPERATURES = (-40.0, 27.0, 85.0)
DEVICES = (("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos"))
FIT_VDS = 0.6
TOTAL_LIMIT = 14e-6
IC_GRID = np.logspace(-2, math.log10(30.0), 241)
SWITCH_SEARCH = (0.25, 0.85)    # common modes searched for the switch point, as fractions of VDD
SENSITIVITY_STEP = 30e-15       # capacitance added on A and B for the phase margin's sensitivity, F
COMMON_STEP = 0.025             # step of the input common mode, as the cmgm bench takes it, V
PAIR_FLOOR = 1e-11              # pair current under which a device counts as off for its gm, A


class PredictionError(ValueError):
    """A corner at which the design has no operating point in the fitted model."""


@dataclass
class Point:
    """The predicted operating point at one corner and temperature."""

    corner: str
    temp: float
    vdd: float
    currents: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    loop: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    common: dict = field(default_factory=dict)

    @property
    def total(self):
        return sum(self.currents.values())


@dataclass
class Prediction:
    """One corner and temperature: a Point at each supply, or the PredictionError of a supply without one."""

    corner: str
    temp: float
    points: list = field(default_factory=list)
    switch: float | None = None     # common mode of an equal split at the first supply, V


class Tables:
    """Fitted tables of both devices at one corner and temperature, with per-part helpers."""

    def __init__(self, build, corner, temp, say):
        self.devices = {}
        for kind, device in DEVICES:
            try:
                self.devices[kind] = Device.load(device, corner, temp, build)
            except TableError:
                say("size: no table of %s at %s, %g °C; fitting it" % (device, corner, temp))
                self.devices[kind] = Device.fit(device, corner, temp, build=build, say=say)
        self.temp = temp
        self.curves = {}
        self.units = {}

    def ic(self, part, current):
        """IC of a part at a current; a series stack counts as one device of its whole length."""
        table = self.devices[part.kind]
        return table.ic_for(part.w, part.l, current, part.fingers) * part.series

    def unit(self, part):
        """Current of a part at IC = 1, kept for later calls."""
        key = (part.name, part.kind, part.w, part.l, part.series, part.finger_width)
        if key not in self.units:
            table = self.devices[part.kind]
            length = min(part.l * part.series, 10e-6)
            self.units[key] = table.is_square(length, part.finger_width) * part.w / (part.l * part.series)
        return self.units[key]

    def curve(self, part, vsb):
        """|VGS| of a part over the IC grid at one |VSB|, kept for later calls."""
        vsb = round(min(max(vsb, 0.0), 0.6), 4)
        key = (part.name, vsb)
        if key not in self.curves:
            table = self.devices[part.kind]
            self.curves[key] = table.vgs_curve(IC_GRID, min(part.l * part.series, 10e-6), vsb, part.finger_width)
        return self.curves[key]

    def forward(self, part, gate, vsb=0.0):
        """Saturation current of a part at a |VGS| and |VSB|, as the table holds it at VDS = 0.6 V.

        Below IC = 0.01 the current follows the weak-inversion slope and above
        IC = 30 the square law, so that solvers see one smooth, rising curve.
        """
        table = self.devices[part.kind]
        gates = self.curve(part, vsb)
        unit = self.unit(part)
        slope = table.slope(min(part.l * part.series, 10e-6), part.finger_width) * ekv.thermal_voltage(self.temp)
        if gate <= gates[0]:
            return IC_GRID[0] * unit * math.exp((gate - gates[0]) / slope)
        if gate >= gates[-1]:
            root = math.sqrt(IC_GRID[-1]) + (gate - gates[-1]) / (2 * slope)
            return unit * root * root
        return unit * math.exp(float(np.interp(gate, gates, np.log(IC_GRID))))

    def current(self, part, gate, vsb=0.0, vds=FIT_VDS):
        """Drain current of a part at |VGS|, |VSB| and |VDS|.

        Away from VDS = 0.6 V the forward current moves with gds/ID, and at a
        small VDS the reverse current of EKV, the forward current seen from
        the drain, is taken off.
        """
        vds = max(vds, 1e-3)
        forward = self.forward(part, gate, vsb)
        current = forward - self.forward(part, gate - vds, vsb + vds) if vds < FIT_VDS else forward
        return current * max(1.0 + self.gds_ratio(part, forward) * (vds - FIT_VDS), 0.05)

    def gate(self, part, current, vsb=0.0, vds=FIT_VDS):
        """|VGS| of a part at a current, |VSB| and |VDS|, the inverse of current()."""
        if not current > 0:
            raise RangeError("%s carries no current" % part.name)
        return brentq(lambda value: self.current(part, value, vsb, vds) - current, -0.5, 2.0, xtol=1e-8)

    def diode(self, part, current, vsb=0.0):
        """|VGS| of a diode-connected part, whose VDS is its own VGS.

        A series stack is solved device by device, each at its own source
        voltage, because a stack of short devices does not behave as one
        device of the whole length.
        """
        if part.series > 1:
            return self.stack_diode(part, current, vsb)
        gate = self.gate(part, current, vsb)
        for _ in range(3):
            gate = self.gate(part, current, vsb, vds=gate)
        return gate

    def stack_diode(self, part, current, vsb=0.0):
        """|VGS| of a diode-connected series stack whose gates all sit at the top drain."""
        unit = dataclasses.replace(part, name=part.name + " unit", series=1)

        def top_drain(gate):
            # Walk up the stack at a gate voltage and return where the top drain lands, less the gate.
            source = 0.0
            for _ in range(part.series):
                drive = gate - source

                def excess(node, drive=drive, source=source):
                    return self.current(unit, drive, vsb + source, node - source) - current

                # A device that cannot carry the current at any drain voltage needs a higher gate.
                if excess(source + 2.0) < 0:
                    return 2.0
                source = brentq(excess, source + 1e-4, source + 2.0, xtol=1e-8)
            return source - gate

        return brentq(top_drain, self.diode(unit, current, vsb), 2.0, xtol=1e-7)

    def saturation(self, part, current):
        """VDSsat of a part at its current."""
        return self.devices[part.kind].vdsat(min(self.ic(part, current), 30.0))

    def gm(self, part, current):
        """gm of a part at a current."""
        table = self.devices[part.kind]
        ic = min(max(self.ic(part, current), 0.01), 30.0)
        return table.gm_over_id(ic, min(part.l * part.series, 10e-6), part.finger_width) * current

    def gds_ratio(self, part, current):
        """gds/ID of a part at a current, VDS = 0.6 V, with IC held inside the fit's range."""
        table = self.devices[part.kind]
        ic = min(max(self.ic(part, current), 0.01), 30.0)
        return table.gds(1.0, min(part.l * part.series, 10e-6), ic, finger_width=part.finger_width)


def copy_current(tables, part, reference, current, vds, reference_vds):
    """Current of a mirror copy at its VDS, driven by the gate of its reference at the reference's VDS."""
    return tables.current(part, tables.gate(reference, current, vds=reference_vds), vds=vds)


def core_current(tables, parts, ohms):
    """IB of the constant-gm core: VGS(MB1) = VGS(MB2, VSB = IB·RB) + IB·RB."""
    one, many = parts["MB1"], parts["MB2"]

    def balance(current):
        # MB1 is a diode; MB1C, a diode too, sets N1, and MB2C then sets MB2's drain X2.
        source = current * ohms
        gate = tables.diode(one, current)
        top = gate + tables.diode(parts["MB1C"], current, vsb=gate)
        drain = gate
        for _ in range(3):
            drain = top - tables.gate(parts["MB2C"], current, vsb=drain)
        return gate - tables.gate(many, current, vsb=source, vds=drain - source) - source

    # Bracket by the currents that keep both devices inside the fit's IC range
    low = 0.0101 * tables.unit(many)
    high = min(29.9 * tables.unit(one), 0.5 * tables.unit(many))
    try:
        return brentq(balance, low, high, xtol=1e-13)
    except ValueError as error:
        raise PredictionError("the core has no running state between %g and %g A (%s)" % (low, high, error))


def predict_point(design, tables, resistors, corner, temp, vdd, sweep=False):
    """The operating point of the design at one corner, temperature and supply.

    With sweep, the input stage over the common mode too, which takes most
    of the time.
    """
    name, _, res, cap = corner
    parts, spec = design.parts, design.spec
    point = Point(name, temp, vdd)
    ohms = {key: passives.resistance(resistors, res, temp, part.l, part.series) for key, part in parts.items()
            if part.kind == "rppd"}

    # Core and the PMOS unit's reference
    bias = core_current(tables, parts, ohms["RB"])
    vbp = vdd - tables.diode(parts["MB3"], bias)
    reference_vds = vdd - vbp

    def pmos_copy(key, node):
        # Current of a PMOS unit copy whose drain sits at a node voltage.
        return copy_current(tables, parts[key], parts["MB3"], bias, vdd - node, reference_vds)

    # Cascode references and the NMOS sink reference
    vcn_low = tables.diode(parts["MNR"], bias)
    vcn = vcn_low + bias * ohms["RCN"]
    sink_bias = pmos_copy("MBN", vcn)
    vcn_low = tables.diode(parts["MNR"], sink_bias)
    vcn = vcn_low + sink_bias * ohms["RCN"]

    def sink(node):
        # Current of an NMOS sink copy of MNR whose drain sits at a node voltage.
        return copy_current(tables, parts["MSP"], parts["MNR"], sink_bias, node, vcn_low)

    # VCP, VABP and VSW branches, each settled by three passes through its sink
    vcp, vabp, vsw = vdd / 2, vdd / 2, vdd / 2
    for _ in range(3):
        sink_p, sink_ab, sink_sw = sink(vcp), sink(vabp), sink(vsw)
        rp = vdd - tables.diode(parts["MPR"], sink_p)
        vcp = rp - sink_p * ohms["RCP"]
        p1 = vdd - tables.diode(parts["MPOR"], sink_ab)
        vabp = p1 - tables.diode(parts["MPABR"], sink_ab)
        drop = sink_sw * ohms["RSW"]
        vsw = vdd - drop - tables.diode(parts["MPSWR"], sink_sw, vsb=drop)

    # VABN branch
    stack_n = bias
    for _ in range(2):
        n2 = tables.diode(parts["MNOR"], stack_n)
        vabn = n2 + tables.diode(parts["MNABR"], stack_n, vsb=n2)
        stack_n = pmos_copy("MBABN", vabn)

    # Input stage at the common mode of mid-supply
    common = vdd / 2
    split = pair_split(tables, parts, common, vsw, pmos_copy, vdd)
    tail, nmos_tail, tail_node = split["tail"], split["nmos"], split["tail_node"]

    # Summing circuit
    summing = summing_point(tables, parts, split, pmos_copy, vcp, vcn, vdd)
    top, tl, control = summing["top"], summing["tl"], summing["control"]
    mirror_vds, mirror, mirror_gate = summing["mirror_vds"], summing["mirror"], summing["mirror_gate"]

    # Output quiescent current from the two translinear loops
    loops = output_loops(tables, parts, control, sink_ab, stack_n, vdd)

    # Currents drawn from VDD
    point.currents = {
        "core": 2 * bias, "start-up leak": parts["MS2"].id,
        "references": sink_bias + stack_n + sink_p + sink_ab + sink_sw,
        "input tail": tail, "summing": 2 * top, "output": loops["quiescent"],
    }
    node_a, node_b = loops["a"], loops["b"]
    # VNS, the drop across RB, is what the op bench's dead-core guard measures
    point.nodes = {"IB": bias, "VNS": bias * ohms["RB"], "VBP": vbp, "VCN": vcn, "VCP": vcp, "VABP": vabp,
                   "VABN": vabn, "VSW": vsw, "TP": tail_node, "A": node_a, "B": node_b, "D5": mirror_gate,
                   "VDS(MN3)": mirror_vds, "split": nmos_tail / tail, "I(MPAB)": loops["p"], "I(MNAB)": loops["n"],
                   "TL": tl}

    # Headroom of each stack
    saturation = tables.saturation
    point.margins = {
        "A: MPOUT VSG over MP4 and MP6": (vdd - node_a) - saturation(parts["MP4"], top) -
        saturation(parts["MP6"], control),
        "B: MNOUT VGS over MN4 and MN6": node_b - max(mirror_vds, 0.0) - saturation(parts["MN6"], control),
        "D5: MN3 VGS over MN3 and MN5": mirror_gate - max(mirror_vds, 0.0) - saturation(parts["MN5"], control),
        "A - B across the class-AB control": (node_a - node_b) - max(saturation(parts["MPAB"], loops["p"]),
                                                                      saturation(parts["MNAB"], loops["n"])),
        "VDD - VABN over MBABN": (vdd - vabn) - saturation(parts["MBABN"], stack_n),
        "VABP over MSABP": vabp - saturation(parts["MSABP"], sink_ab),
        "VDD - TP over MPT": (vdd - tail_node) - saturation(parts["MPT"], tail),
    }

    # Loop of the follower, with its output at mid-supply
    bottom = max(mirror_vds, 0.05)
    floating = floating_source(tables, parts, control, vabp, vabn, mirror_gate, vdd)
    voltages = {"VDD": vdd, "VSS": 0.0, "INP": common, "INN": common, "MID": vdd / 2, "VBP": vbp, "VCN": vcn,
                "RN": vcn_low, "VCP": vcp, "RP": rp, "VABP": vabp, "P1": p1, "VABN": vabn, "N2": n2, "VSW": vsw,
                "W1": vdd - drop, "TP": tail_node, "SW": split["switch_node"], "TN": split["pair_source"], "TL": tl,
                "TR": tl, "FL": floating["node"], "D5": mirror_gate, "BL": bottom, "BR": bottom, "A": node_a,
                "B": node_b, "OUT": vdd / 2}
    pair_p, pair_n = (tail - split["switch"]) / 2, nmos_tail / 2
    device_currents = {"MBN": sink_bias, "MNR": sink_bias, "MPR": sink_p, "MSP": sink_p, "MPOR": sink_ab,
                       "MPABR": sink_ab, "MSABP": sink_ab, "MBABN": stack_n, "MNABR": stack_n, "MNOR": stack_n,
                       "MPSWR": sink_sw, "MSSW": sink_sw,
                       "MPT": tail, "MP1": pair_p, "MP2": pair_p, "MPSW": split["switch"], "MN7": split["switch"],
                       "MNT": nmos_tail, "MN1": pair_n, "MN2": pair_n, "MP3": top, "MP4": top, "MP5": control,
                       "MP6": control, "MPF": floating["pmos"], "MNF": floating["nmos"], "MN5": control,
                       "MN6": control, "MN3": mirror, "MN4": mirror, "MPAB": loops["p"], "MNAB": loops["n"],
                       "MPOUT": loops["quiescent"], "MNOUT": loops["quiescent"]}
    point.devices = {key: {"id": current, "ic": tables.ic(parts[key], current), "gm": tables.gm(parts[key], current)}
                     for key, current in device_currents.items()}
    network = loop.follower(design, tables, voltages, device_currents, ohms, cap)
    response = loop.figures(network)
    point.loop = {"gain_db": response["gain_db"], "gbw_mhz": response["gbw_hz"] * 1e-6, "pm_deg": response["pm_deg"]}
    for key, nets in (("pm_per_ff_a", ("A",)), ("pm_per_ff_b", ("B",)), ("pm_per_ff_ab", ("A", "B"))):
        point.loop[key] = loop.phase_margin_sensitivity(network, nets, SENSITIVITY_STEP, response["pm_deg"]) * 1e-15

    # Input stage over the common mode, with the hand-over's ends
    if sweep:
        point.common = common_mode(tables, parts, {"vsw": vsw, "vcp": vcp, "vcn": vcn, "a": node_a, "b": node_b},
                                   pmos_copy, vdd)

    # Small-signal figures
    capacitance = sum(passives.capacitance(cap, parts[name].w, parts[name].units) for name in ("CC1", "CC2"))
    gm_in = tables.gm(parts["MN1"], pair_n) + tables.gm(parts["MP1"], pair_p)
    gm_out = tables.gm(parts["MPOUT"], loops["quiescent"]) + tables.gm(parts["MNOUT"], loops["quiescent"])
    gds_out = (tables.gds_ratio(parts["MPOUT"], loops["quiescent"]) +
               tables.gds_ratio(parts["MNOUT"], loops["quiescent"])) * loops["quiescent"]
    load = spec["load"]["capacitance"]
    zero_ohms = ohms["RZ1"]
    pole = gm_out / (2 * math.pi * load)
    if zero_ohms * gm_out <= 1.0:
        raise PredictionError("RZ of %.0f ohm is under 1/gm of the output at %s, %g °C" % (zero_ohms, name, temp))
    zero = 1.0 / (2 * math.pi * capacitance / 2 * (zero_ohms - 1.0 / gm_out))
    node_a_capacitance, node_b_capacitance = network.node_capacitance("A"), network.node_capacitance("B")
    point.figures = {
        "gm_in_us": gm_in * 1e6, "gm_out_us": gm_out * 1e6,
        "output_gain_db": 20 * math.log10(gm_out / (1.0 / spec["load"]["resistance"] + gds_out)),
        "output_pole_mhz": pole * 1e-6, "zero_mhz": zero * 1e-6, "zero_to_pole": zero / pole,
        "cap_a_ff": node_a_capacitance * 1e15, "cap_b_ff": node_b_capacitance * 1e15,
        "rz_pole_a_mhz": 1e-6 / (2 * math.pi * zero_ohms * node_a_capacitance),
        "rz_pole_b_mhz": 1e-6 / (2 * math.pi * ohms["RZ2"] * node_b_capacitance),
    }
    return point


def summing_point(tables, parts, split, pmos_copy, vcp, vcn, vdd):
    """Currents and nodes of the summing circuit at a split of the tail between the pairs.

    Returns the current of each top source (top) and of each cascode
    (control), the net TL, the VDS of MN3 and MN4, their current (mirror)
    and their gate D5.
    """
    nmos_tail = split["nmos"]
    # The cascodes' sources sit off their bulk, so each pass takes VSB from the last.
    top, tl, mirror_vds = pmos_copy("MP3", vdd - 0.2), vdd - 0.2, 0.0
    for _ in range(3):
        control = top - nmos_tail / 2
        tl = vcp + tables.gate(parts["MP5"], control, vsb=vdd - tl)
        top = pmos_copy("MP3", tl)
        control = top - nmos_tail / 2
        mirror_vds = vcn - tables.gate(parts["MN6"], control, vsb=max(mirror_vds, 0.0), vds=0.3)
    mirror = top - nmos_tail / 2 + (split["tail"] - split["switch"]) / 2
    mirror_gate = tables.gate(parts["MN3"], mirror, vds=max(mirror_vds, 0.05))
    return {"top": top, "tl": tl, "control": control, "mirror_vds": mirror_vds, "mirror": mirror,
            "mirror_gate": mirror_gate}


def input_stage(tables, parts, common, nodes, pmos_copy, vdd):
    """Share of the switch, gm of each pair and the effective Gm of the input stage at one common mode.

    Each pair's signal current meets a division at the folding nodes. The
    PMOS pair folds into BL and BR, where the cascode MN6 takes
    gms/(gms + gds(MN4) + gds(MP1)) of it, and the NMOS pair into TL and TR,
    where MP6 takes gms/(gms + gds(MP4) + gds(MN1)). The half that reaches
    the diode side returns through the mirror, whose input side gains by
    the inverse of the same division, so each pair's whole signal meets its
    division once. MN3 and MN4 in triode make the PMOS pair's division the
    lower. Returns the figures in S.
    """
    split = pair_split(tables, parts, common, nodes["vsw"], pmos_copy, vdd)
    summing = summing_point(tables, parts, split, pmos_copy, nodes["vcp"], nodes["vcn"], vdd)
    pair_p, pair_n = max(split["tail"] - split["switch"], 0.0) / 2, split["nmos"] / 2
    bottom, tl, control = max(summing["mirror_vds"], 0.05), summing["tl"], summing["control"]
    tail_node, pair_source = split["tail_node"], max(split["pair_source"], 0.0)

    def pair(part, current, vsb, vds):
        # gm and gds of a pair device; one that is nearly off is taken in weak inversion at VDS = 0.6 V.
        if current < PAIR_FLOOR:
            return tables.gm(part, current), tables.gds_ratio(part, current) * current
        gm, _, gds, _ = loop.conductances(tables, part, current, vsb, vds)
        return gm, gds

    # Pairs at their drains' voltages
    # pair_split places the NMOS pair's source as if the pair were saturated.
    # Near VDD its drains at TL leave it in triode, so its source is solved
    # again at the drain voltage.
    if pair_n >= PAIR_FLOOR:
        def excess(source):
            return tables.current(parts["MN1"], common - source, max(source, 0.0), tl - source) - pair_n
        # A pair that still carries its current at the least VDS stays there.
        upper = min(common, tl) - 1e-4
        pair_source = brentq(excess, common - 2.0, upper, xtol=1e-7) if excess(upper) < 0 else upper
    gm_p, gds_p = pair(parts["MP1"], pair_p, vdd - tail_node, tail_node - bottom)
    gm_n, gds_n = pair(parts["MN1"], pair_n, max(pair_source, 0.0), tl - pair_source)

    # Division at the bottom folding nodes
    _, _, gds_mirror, _ = loop.conductances(tables, parts["MN4"], summing["mirror"], 0.0, bottom)
    gm, gmb, gds, _ = loop.conductances(tables, parts["MN6"], control, bottom, nodes["b"] - bottom)
    bottom_share = (gm + gmb + gds) / (gm + gmb + gds + gds_mirror + gds_p)

    # Division at the top folding nodes
    _, _, gds_source, _ = loop.conductances(tables, parts["MP4"], summing["top"], 0.0, vdd - tl)
    gm, gmb, gds, _ = loop.conductances(tables, parts["MP6"], control, vdd - tl, tl - nodes["a"])
    top_share = (gm + gmb + gds) / (gm + gmb + gds + gds_source + gds_n)
    return {"share": split["switch"] / split["tail"], "gm_p": gm_p, "gm_n": gm_n, "bottom_share": bottom_share,
            "top_share": top_share, "gm": gm_p * bottom_share + gm_n * top_share}


def common_mode(tables, parts, nodes, pmos_copy, vdd):
    """The input stage over the common mode from VSS to VDD in COMMON_STEP, as the cmgm bench steps it.

    Returns lists of the common modes in V, the switch's share of the tail,
    the pairs' gm and the effective Gm in uS, the ratio of the two, and
    the common modes at which the switch carries 10%, 50% and 90% of the
    tail, the ends and the middle of the hand-over.
    """
    count = int(round(vdd / COMMON_STEP)) + 1
    stages = [input_stage(tables, parts, index * COMMON_STEP, nodes, pmos_copy, vdd) for index in range(count)]
    common = {"cm_v": [index * COMMON_STEP for index in range(count)],
              "share": [stage["share"] for stage in stages],
              "gm_pairs_us": [(stage["gm_p"] + stage["gm_n"]) * 1e6 for stage in stages],
              "gm_us": [stage["gm"] * 1e6 for stage in stages]}
    common["gm_ratio"] = [gm / pairs for gm, pairs in zip(common["gm_us"], common["gm_pairs_us"])]

    def share(level):
        # Solve for the common mode at which the switch's share first rises through a level.
        def excess(value):
            return input_stage_share(tables, parts, value, nodes, pmos_copy, vdd) - level
        for index in range(1, count):
            if common["share"][index - 1] < level <= common["share"][index]:
                return brentq(excess, common["cm_v"][index - 1], common["cm_v"][index], xtol=1e-4)
        raise PredictionError("the switch's share never rises through %g from 0 to %g V" % (level, vdd))

    for key, level in (("cm_start_v", 0.1), ("cm_switch_v", 0.5), ("cm_end_v", 0.9)):
        common[key] = share(level)
    gm = common["gm_us"]
    common["gm_dev_pct"] = float(100 * (max(gm) - min(gm)) / (max(gm) + min(gm)))
    return common


def input_stage_share(tables, parts, common, nodes, pmos_copy, vdd):
    """The switch's share of the tail at a common mode."""
    split = pair_split(tables, parts, common, nodes["vsw"], pmos_copy, vdd)
    return split["switch"] / split["tail"]


def floating_source(tables, parts, control, vabp, vabn, bottom_gate, vdd):
    """Currents of MPF and MNF and the net FL, where the two together carry the cascode current into D5."""
    pmos, nmos = parts["MPF"], parts["MNF"]

    def excess(node):
        # Current of MPF and MNF less the cascode current, with FL at a voltage.
        drop = node - bottom_gate
        return (tables.current(pmos, node - vabp, vds=drop) +
                tables.current(nmos, vabn - bottom_gate, vsb=bottom_gate, vds=drop) - control)

    try:
        node = brentq(excess, bottom_gate + 2e-3, vdd, xtol=1e-7)
    except ValueError:
        raise PredictionError("the floating source finds no voltage that carries the cascode current")
    drop = node - bottom_gate
    share = tables.current(nmos, vabn - bottom_gate, vsb=bottom_gate, vds=drop)
    return {"node": node, "nmos": share, "pmos": control - share}


def pair_split(tables, parts, common, vsw, pmos_copy, vdd):
    """Split of the tail between the PMOS pair and the switch at a common mode.

    Returns the tail current, the switch's current, the part of it that
    the 1:1 mirror MN7 and MNT hands to the NMOS pair, the tail node TP, the
    switch's drain SW and the NMOS pair's source TN.
    """
    pair, switch = parts["MP1"], parts["MPSW"]

    def shared(node):
        # Current of the PMOS pair and of the switch with the tail node at a voltage.
        vsb = vdd - node
        pair_current = sum(tables.current(pair, node - common, vsb) for _ in range(2))
        return pair_current, tables.current(switch, node - vsw, vsb)

    tail = pmos_copy("MPT", vdd - 0.3)
    for _ in range(2):
        # The tail node sits above the lower of the two gates and below VDD.
        node = brentq(lambda value: sum(shared(value)) - tail, min(common, vsw), vdd, xtol=1e-7)
        tail = pmos_copy("MPT", node)
    pair_current, switch_current = shared(node)
    # Hand the switch current to the NMOS tail through the 1:1 mirror, with MNT's drain at the NMOS pair's source
    nmos_tail, mirror_vds, source = switch_current, 0.0, common
    if switch_current > 1e-12:
        mirror_vds = tables.diode(parts["MN7"], switch_current)
        source = common - 0.3
        for _ in range(3):
            nmos_tail = copy_current(tables, parts["MNT"], parts["MN7"], switch_current, max(source, 0.05), mirror_vds)
            source = common - tables.gate(parts["MN1"], nmos_tail / 2, vsb=max(source, 0.0))
    return {"tail": tail, "switch": switch_current, "nmos": min(nmos_tail, tail), "tail_node": node,
            "switch_node": mirror_vds, "pair_source": source}


def output_loops(tables, parts, control, stack_p, stack_n, vdd):
    """Output quiescent current and the split of the class-AB current, from both translinear loops."""
    replica_p = tables.diode(parts["MPOR"], stack_p)
    reference_p = replica_p + tables.diode(parts["MPABR"], stack_p)
    replica_n = tables.diode(parts["MNOR"], stack_n)
    reference_n = replica_n + tables.diode(parts["MNABR"], stack_n, vsb=replica_n)

    def pmos_side(current):
        # Output current of the PMOS loop when MPAB carries a current.
        gate = reference_p - tables.gate(parts["MPAB"], current, vds=0.4)
        return tables.current(parts["MPOUT"], gate), gate

    def nmos_side(current):
        # Output current of the NMOS loop when MNAB carries a current; MNAB's source is node B.
        def balance(node):
            return node + tables.gate(parts["MNAB"], current, vsb=node, vds=0.4) - reference_n
        node = brentq(balance, 0.0, reference_n, xtol=1e-7)
        return tables.current(parts["MNOUT"], node), node

    def mismatch(share):
        return math.log(pmos_side(share * control)[0] / nmos_side((1 - share) * control)[0])

    try:
        share = brentq(mismatch, 0.02, 0.98, xtol=1e-6)
    except ValueError:
        raise PredictionError("the two class-AB loops find no common output current")
    quiescent, gate_p = pmos_side(share * control)
    _, node_b = nmos_side((1 - share) * control)
    return {"quiescent": quiescent, "p": share * control, "n": (1 - share) * control,
            "a": vdd - gate_p, "b": node_b}


def switch_point(design, tables, point):
    """Common mode at which the switch hands half the tail to the NMOS pair, at a predicted point."""
    parts, vdd = design.parts, point.vdd

    def pmos_copy(key, node):
        return copy_current(tables, parts[key], parts["MB3"], point.nodes["IB"], vdd - node, vdd - point.nodes["VBP"])

    def share(common):
        split = pair_split(tables, parts, common, point.nodes["VSW"], pmos_copy, vdd)
        return split["nmos"] / split["tail"] - 0.5

    try:
        return brentq(share, SWITCH_SEARCH[0] * vdd, SWITCH_SEARCH[1] * vdd, xtol=1e-4)
    except ValueError:
        return None


def predict_corner(design, build, resistors, corner, temp, supplies):
    """The Prediction of one corner and temperature at each supply, with the switch point at the first.

    Runs in a worker process, which loads the tables of its own corner and
    temperature once for every supply.
    """
    tables = Tables(build, corner[1], temp, print)
    prediction = Prediction(corner[0], temp)
    for index, vdd in enumerate(supplies):
        try:
            prediction.points.append(predict_point(design, tables, resistors, corner, temp, vdd, sweep=index == 0))
        except (RangeError, ValueError) as error:
            prediction.points.append(PredictionError("no operating point at %s, %g °C, VDD = %g V: %s"
                                                     % (corner[0], temp, vdd, error)))
    if isinstance(prediction.points[0], Point):
        prediction.switch = switch_point(design, tables, prediction.points[0])
    return prediction


def fit_missing(build, jobs, say):
    """Fit every table that the predictions need and the build folder lacks, in one run of the fit."""
    missing = [(device, corner[1], temp) for corner in CORNERS for temp in TEMPERATURES for _, device in DEVICES
               if not fitting.table_path(build, device, corner[1], temp).is_file()]
    for request in missing:
        say("size: no table of %s at %s, %g °C; fitting it" % request)
    if missing:
        fitting.fit_tables(missing, build=build, jobs=jobs, say=say)


def predict(design, build, supplies, jobs=1, say=print, tasks=None):
    """Predict every corner and temperature of the specification at each supply, jobs of them at once.

    Returns one Prediction a corner and temperature, in the order of CORNERS
    and TEMPERATURES. tasks, when given, is a list of (corner, temp) pairs,
    each corner a row of CORNERS, to predict instead, and the Predictions
    come in its order. A worker that stops fails the whole prediction.
    """
    fit_missing(build, jobs, say)
    resistors = passives.resistor_table(build, design.spec["resistors"]["width"], TEMPERATURES)
    if tasks is None:
        tasks = [(corner, temp) for corner in CORNERS for temp in TEMPERATURES]
    predictions = [None] * len(tasks)
    started = time.monotonic()
    pool = ProcessPoolExecutor(max_workers=min(jobs, len(tasks)))
    try:
        futures = {pool.submit(predict_corner, design, build, resistors, corner, temp, supplies): index
                   for index, (corner, temp) in enumerate(tasks)}
        for number, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            corner, temp = tasks[index]
            try:
                predictions[index] = future.result()
            except BrokenProcessPool as error:
                raise RuntimeError("a worker of the prediction stopped before %s, %g °C was predicted: %s"
                                   % (corner[0], temp, error))
            say("size: [%d/%d] %s, %g °C predicted (%.0f s)" % (number, len(tasks), corner[0], temp,
                                                              time.monotonic() - started))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return predictions


def points_at(predictions, index):
    """The points at one supply in order; the first point without an operating point raises its PredictionError."""
    points = [prediction.points[index] for prediction in predictions]
    for point in points:
        if isinstance(point, PredictionError):
            raise point
    return points


def check(points, limit=TOTAL_LIMIT):
    """Refuse a design with a negative margin or a total above the limit; name the first offence."""
    # Write each test so that a value that is not a number fails it too
    for point in points:
        for label, margin in point.margins.items():
            if not margin >= 0:
                raise PredictionError("negative headroom at %s, %g °C: %s is %.0f mV" % (point.corner, point.temp,
                                                                                       label, margin * 1e3))
        if not point.total <= limit:
            raise PredictionError("the predicted total current of %.2f uA at %s, %g °C exceeds %.0f uA"
                                  % (point.total * 1e6, point.corner, point.temp, limit * 1e6))


def shortfalls(point, targets, limit=TOTAL_LIMIT):
    """The design targets that a point falls short of, as a list of names; a figure that is no number falls short."""
    missed = []
    if not point.loop["gain_db"] >= targets["dc_gain"]:
        missed.append("DC gain")
    if not point.loop["gbw_mhz"] * 1e6 >= targets["gbw"]:
        missed.append("GBW")
    if not point.loop["pm_deg"] >= targets["phase_margin"]:
        missed.append("phase margin")
    if not point.total <= limit:
        missed.append("total current")
    return missed


def lowest(points, key):
    """The point with the lowest loop figure of a key; a figure that is no number counts as the lowest."""
    return min(points, key=lambda point: point.loop[key] if not math.isnan(point.loop[key]) else -math.inf)
