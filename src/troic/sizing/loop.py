# Loop gain of bb_buffer
#
# A nodal admittance model of the unity-gain follower with its loop broken
# at the INN gate, solved over frequency with numpy. It holds every device
# but those of the core and the start-up. Every MOS takes gm, gmb and gds
# from the fitted tables at its predicted bias, by differentiating
# Tables.current, so that a device below VDSsat gets the gds of triode. Its
# capacitances are the derivatives of its four terminal charges, from the
# EKV charge model with the Ward-Dutton split of the channel charge between
# drain and source. The passives take the capacitance of their corner and
# the resistance of their corner and temperature, and each end of an rppd
# carries the kit's parasitic capacitance to the substrate.
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from troic import ekv
from troic.sizing import passives

# The core and the start-up stay out of the model, and VBP, which the core
# holds, is an AC ground with the supplies, the input INP and the load's MID.
# The references stay in: VCN and VSW sit behind resistors of several
# hundred kilohms, and in the loop bench at ff, 85 °C a large capacitor that
# holds either of them takes 8 to 9° off the phase margin.
CORE = ("MB3", "MB4", "MB1C", "MB2C", "MB1", "MB2", "RB", "MS1", "MS2", "MS3")
GROUND = ("VDD", "VSS", "INP", "MID", "VBP")
DRIVEN, OUTPUT, LOAD = "INN", "OUT", "MID"

# Capacitances of the kit's devices as ngspice gives them at tt, 27 °C: gate
# capacitance per area in strong inversion, and gate overlap and junction per
# width of a device of several fingers. Poly depletion and the depth of the
# inversion layer leave the first at 0.81 (NMOS) and 0.69 (PMOS) of the
# oxide's own capacitance. A device of one finger has about 1.4 times the
# overlap and 1.6 times the junction per width.
GATE_CAPACITANCE = {"nmos": 12.5e-3, "pmos": 12.1e-3}     # F/m²
OVERLAP = {"nmos": 0.45e-9, "pmos": 0.40e-9}              # F/m
JUNCTION = {"nmos": 0.20e-9, "pmos": 0.20e-9}             # F/m

# Steps of the derivatives, V. A multiple of the 0.1 mV to which Tables rounds VSB, so that the rounding cancels.
STEP = 2e-3
TERMINALS = ("drain", "gate", "source", "bulk")
# Gauss-Legendre points and weights on 0 to 1, for integrals along the channel
CHANNEL, CHANNEL_WEIGHTS = np.polynomial.legendre.leggauss(12)
CHANNEL, CHANNEL_WEIGHTS = (CHANNEL + 1.0) / 2.0, CHANNEL_WEIGHTS / 2.0
# A device with no current, such as the NMOS pair at a rail, keeps the conductances of this leak.
OFF_CURRENT = 1e-15
RESISTOR_SECTIONS = 3    # ladder sections of an rppd of many segments
SWEEP = np.logspace(0.0, 9.0, 361)      # 1 Hz to 1 GHz, 40 points a decade, as the loop bench sweeps


class LoopError(ValueError):
    """A loop whose gain, unity crossing or phase cannot be found."""


@dataclass
class Signal:
    """Small-signal elements of one MOS in its conduction orientation, in S and F.

    capacitance[i][j] is the derivative of the charge on terminal i in the
    voltage on terminal j, in the order of TERMINALS. It is not symmetric.
    """

    gm: float
    gmb: float
    gds: float
    capacitance: np.ndarray


def conductances(tables, part, current, vsb, vds):
    """gm, gmb, gds and |VGS| of a part at a current, |VSB| and |VDS|, from the fitted tables of its corner."""
    current = max(current, OFF_CURRENT)
    vsb = min(max(vsb, 0.0), 0.6)
    vds = max(vds, 2 * STEP)
    gate = tables.gate(part, current, vsb, vds)

    def drain_current(gate=gate, vsb=vsb, vds=vds):
        return tables.current(part, gate, vsb, vds)

    gm = (drain_current(gate=gate + STEP) - drain_current(gate=gate - STEP)) / (2 * STEP)
    gds = (drain_current(vds=vds + STEP) - drain_current(vds=vds - STEP)) / (2 * STEP)
    low, high = max(vsb - STEP, 0.0), min(vsb + STEP, 0.6)
    gmb = -(drain_current(vsb=high) - drain_current(vsb=low)) / (high - low)
    return gm, gmb, gds, gate


def small_signal(tables, part, current, vsb, vds):
    """The Signal of a part at a current, |VSB| and |VDS|, from the fitted tables of its corner."""
    gm, gmb, gds, gate = conductances(tables, part, current, vsb, vds)
    vsb = min(max(vsb, 0.0), 0.6)
    vds = max(vds, 2 * STEP)

    # Capacitances: the charge model, then overlap and junctions
    # The charge splits between channel and depletion by the body factor
    # 1 + gmb/gm. The fitted n of the weak-inversion slope lies above it (1.21
    # against 1.13 for MN6 at ff, 85 °C) and put 1.8 times the gate-bulk
    # capacitance of ngspice on the long cascodes MN5 and MN6 there.
    body = 1.0 + gmb / gm if gm > 0 else tables.devices[part.kind].slope(min(part.l * part.series, 10e-6),
                                                                         part.finger_width)
    capacitance = np.zeros((4, 4))
    origin = {"drain": vds, "gate": gate, "source": 0.0, "bulk": -vsb}
    for column, terminal in enumerate(TERMINALS):
        above, below = dict(origin), dict(origin)
        above[terminal] += STEP
        below[terminal] -= STEP
        capacitance[:, column] = (terminal_charges(tables, part, body, **above) -
                                  terminal_charges(tables, part, body, **below)) / (2 * STEP)
    overlap, junction = OVERLAP[part.kind] * part.w, JUNCTION[part.kind] * part.w
    for first, second, value in (("gate", "source", overlap), ("gate", "drain", overlap),
                                 ("source", "bulk", junction), ("drain", "bulk", junction)):
        first, second = TERMINALS.index(first), TERMINALS.index(second)
        capacitance[first, first] += value
        capacitance[second, second] += value
        capacitance[first, second] -= value
        capacitance[second, first] -= value
    return Signal(gm=gm, gmb=gmb, gds=gds, capacitance=capacitance)


def terminal_charges(tables, part, body, drain, gate, source, bulk):
    """Charges on drain, gate, source and bulk of a part with a body factor, in C, at its terminal voltages in V.

    The voltages are those of an NMOS; for a PMOS they are the negated
    ones, which leaves the derivatives of the charges as they are. Along the
    channel the normalized charge q has q² + q falling linearly from the
    forward IC at the source to the reverse IC at the drain. The depletion
    charge takes (n − 1)/n of each change of the gate voltage to the bulk,
    with n the body factor.
    """
    length = part.l * part.series
    unit = tables.unit(part)
    forward, reverse = (tables.forward(part, gate - end, end - bulk) / unit for end in (source, drain))
    charge = np.sqrt(0.25 + forward - CHANNEL * (forward - reverse)) - 0.5
    channel = float(np.dot(CHANNEL_WEIGHTS, charge))
    drain_share = float(np.dot(CHANNEL_WEIGHTS, CHANNEL * charge))
    oxide = GATE_CAPACITANCE[part.kind] * part.w * length
    scale = oxide * ekv.thermal_voltage(tables.temp)
    depletion = (body - 1.0) / body * oxide * (gate - bulk)
    inversion, drain_charge = -2.0 * body * channel * scale, -2.0 * body * drain_share * scale
    bulk_charge = 2.0 * (body - 1.0) * channel * scale - depletion
    return np.array([drain_charge, -inversion - bulk_charge, inversion - drain_charge, bulk_charge])


class Network:
    """A linear circuit between named nets, as conductance and capacitance stamps."""

    def __init__(self, ground=GROUND):
        self.ground = frozenset(ground)
        self.stamps = []

    def element(self, matrix, source, sink, plus, minus, value):
        """Add a current value·(v(plus) − v(minus)) that leaves net source and enters net sink.

        matrix is "G" for a conductance or transconductance, "C" for a
        capacitance. A net given as None is the ground.
        """
        self.stamps.append((matrix, source, sink, plus, minus, float(value)))

    def conductance(self, first, second, value):
        self.element("G", first, second, first, second, value)

    def capacitance(self, first, second, value):
        self.element("C", first, second, first, second, value)

    def mos(self, drain, gate, source, bulk, signal):
        """Add a MOS whose drain current flows from drain to source."""
        self.element("G", drain, source, gate, source, signal.gm)
        self.element("G", drain, source, bulk, source, signal.gmb)
        self.conductance(drain, source, signal.gds)
        # Charge each terminal from the voltage on each
        nets = (drain, gate, source, bulk)
        for row, net in enumerate(nets):
            for column, control in enumerate(nets):
                self.element("C", net, None, control, None, signal.capacitance[row, column])

    def copy(self):
        network = Network(self.ground)
        network.stamps = list(self.stamps)
        return network

    def matrices(self):
        """The nets that are not grounded, in order of appearance, with the matrices G and C over them."""
        nets = []
        for _, source, sink, plus, minus, _ in self.stamps:
            for net in (source, sink, plus, minus):
                if net is not None and net not in self.ground and net not in nets:
                    nets.append(net)
        index = {net: number for number, net in enumerate(nets)}
        matrices = {"G": np.zeros((len(nets), len(nets))), "C": np.zeros((len(nets), len(nets)))}
        for matrix, source, sink, plus, minus, value in self.stamps:
            for row, row_sign in ((source, 1.0), (sink, -1.0)):
                for column, column_sign in ((plus, 1.0), (minus, -1.0)):
                    if row in index and column in index:
                        matrices[matrix][index[row], index[column]] += row_sign * column_sign * value
        return nets, matrices["G"], matrices["C"]

    def node_capacitance(self, net):
        """Total capacitance from a net to every other net."""
        nets, _, capacitance = self.matrices()
        return capacitance[nets.index(net), nets.index(net)]

    def transfer(self, driven=DRIVEN, output=OUTPUT):
        """A function of frequency in Hz that returns v(output)/v(driven), with the driven net's current free."""
        nets, conductance, capacitance = self.matrices()
        for net in (driven, output):
            if net not in nets:
                raise LoopError("the network has no net %s" % net)
        held = nets.index(driven)
        free = [number for number in range(len(nets)) if number != held]
        position = free.index(nets.index(output))
        conductance_free, capacitance_free = conductance[np.ix_(free, free)], capacitance[np.ix_(free, free)]
        conductance_held, capacitance_held = conductance[free, held], capacitance[free, held]

        def response(frequencies):
            omega = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
            matrix = conductance_free[None, :, :] + omega[:, None, None] * capacitance_free[None, :, :]
            drive = -(conductance_held[None, :] + omega[:, None] * capacitance_held[None, :])
            try:
                voltages = np.linalg.solve(matrix, drive[:, :, None])[:, :, 0]
            except np.linalg.LinAlgError as error:
                raise LoopError("the small-signal network is singular: %s" % error)
            return voltages[:, position]

        return response


def figures(network):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees of the loop -v(OUT)/v(INN)."""
    transfer = network.transfer()

    def loop(frequencies):
        return -transfer(frequencies)

    direct = loop(0.0)[0]
    if not direct.real > 1.0:
        raise LoopError("the loop gain at DC is %.4g%+.4gj, not a negative feedback above unity"
                        % (direct.real, direct.imag))
    gains = loop(SWEEP)
    below = np.nonzero(np.abs(gains) < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("the loop gain does not cross unity between %g and %g Hz" % (SWEEP[0], SWEEP[-1]))
    last = below[0] - 1

    # Find the crossing between the two sweep points around it
    exponent = brentq(lambda value: math.log(abs(loop(10.0 ** value)[0])), math.log10(SWEEP[last]),
                      math.log10(SWEEP[last + 1]), xtol=1e-10)
    crossing = 10.0 ** exponent
    # Follow the phase from DC so that it is not folded into ±180°
    phase = np.unwrap(np.angle(gains[:last + 1]))[-1] + np.angle(loop(crossing)[0] / gains[last])
    return {"gain_db": 20.0 * math.log10(abs(direct)), "gbw_hz": crossing,
            "pm_deg": 180.0 + math.degrees(phase)}


def phase_margin_sensitivity(network, nets, added, margin):
    """Change of the phase margin, in degrees per farad, when each net of nets gets a capacitance to ground.

    margin is the network's own phase margin in degrees.
    """
    loaded = network.copy()
    for net in nets:
        loaded.capacitance(net, "VSS", added)
    return (figures(loaded)["pm_deg"] - margin) / added


def conduction(part, voltages):
    """Drain, gate, source and bulk of a MOS with the drain on the side that its current flows from."""
    drain, gate, source, bulk = part.nodes
    higher = voltages[drain] > voltages[source]
    if higher != (part.kind == "nmos"):
        drain, source = source, drain
    return drain, gate, source, bulk


def follower(design, tables, voltages, currents, ohms, capacitor_corner):
    """The small-signal network of the follower at one predicted point.

    voltages holds every net of the model, currents every MOS outside CORE
    and ohms every rppd at this corner and temperature.
    """
    parts, spec = design.parts, design.spec
    network = Network()
    for name, part in parts.items():
        if name in CORE:
            continue
        if part.kind == "rppd":
            # A ladder of a few sections stands for the segments, whose capacitance lies along the whole length
            sections = min(part.series, RESISTOR_SECTIONS)
            end = passives.resistor_capacitance(part.w, part.l) * part.series / sections
            first, last = part.nodes
            nets = [first] + ["%s_L%d" % (name, index) for index in range(1, sections)] + [last]
            for plus, minus in zip(nets, nets[1:]):
                network.conductance(plus, minus, sections / ohms[name])
                for net in (plus, minus):
                    network.capacitance(net, "VSS", end)
            continue
        if part.kind == "cap_cmim":
            network.capacitance(*part.nodes, passives.capacitance(capacitor_corner, part.w, part.units))
            continue
        drain, gate, source, bulk = conduction(part, voltages)
        sign = 1.0 if part.kind == "nmos" else -1.0
        signal = small_signal(tables, part, currents[name], sign * (voltages[source] - voltages[bulk]),
                              sign * (voltages[drain] - voltages[source]))
        network.mos(drain, gate, source, bulk, signal)

    # Load to mid-supply
    network.conductance(OUTPUT, LOAD, 1.0 / spec["load"]["resistance"])
    network.capacitance(OUTPUT, LOAD, spec["load"]["capacitance"])
    return network
