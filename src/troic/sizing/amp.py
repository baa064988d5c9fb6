# bb_buffer sizing
#
# Sizes every device of bb_buffer from its specification file with the
# fitted tables of tt, 27 °C, as the troic architecture (section bb_buffer)
# draws the circuit. doc/sizing.md describes the procedure and the nodes.
import math
from dataclasses import asdict, dataclass, field

from scipy.optimize import brentq

from troic import classab, ekv
from troic.device import Device, Size, TableError
from troic.sizing import cells, passives

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CORNER, TEMP = "mos_tt", 27.0
GRID = 10e-9
PORTS = ("VDD", "VSS", "INP", "INN", "OUT")


class SizingError(ValueError):
    """A design that troic refuses to size or to write."""


@dataclass
class Part:
    """One entry of the device table."""

    name: str
    kind: str               # nmos, pmos, rppd or cap_cmim
    nodes: tuple            # d g s b for a MOS, plus and minus for a passive
    role: str
    w: float = 0.0          # total width of one device of a series stack, m
    l: float = 0.0          # length of one device of a series stack, m
    fingers: int = 1
    series: int = 1         # MOS of a stack, or rppd segments
    units: int = 1          # equal cap_cmim units in parallel
    id: float = 0.0         # drain current at tt, 27 °C, A
    ic: float = 0.0
    gm_id: float = 0.0
    value: float = 0.0      # ohms or farads of a passive at its typical corner
    cell: str = ""          # the leaf cell that draws it, if not the top level

    @property
    def finger_width(self):
        return self.w / self.fingers

    def row(self):
        # Return the table row as plain values.
        return {key: (list(value) if isinstance(value, tuple) else value) for key, value in asdict(self).items()}


@dataclass
class Design:
    """The device table with the quantities that the predictions need."""

    spec: dict
    parts: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)

    def add(self, part):
        if part.name in self.parts:
            raise SizingError("device %s is sized twice" % part.name)
        self.parts[part.name] = part
        return part


@dataclass
class Kit:
    """The tables of both devices at tt, 27 °C and the rppd table, from which every group is sized."""

    nmos: Device
    pmos: Device
    resistors: dict


@dataclass
class Core:
    """What the other groups take from the core: the size of MB1, the PMOS unit and RB."""

    one: Size
    unit: Size
    rb: float


@dataclass
class Output:
    """The output devices, and their replicas and those of the control in the class-AB stacks."""

    pmos: Size
    pmos_replica: Size
    nmos: Size
    nmos_replica: Size
    series: int
    control_pmos: Size
    control_nmos: Size


@dataclass
class References:
    """The replicas of the cascodes, which the summing circuit copies, and the cascode current."""

    nmos: Size
    pmos: Size
    copies: int
    current: float


def load_tables(build, say, devices=(NMOS, PMOS)):
    # Read the tt, 27 °C tables, fitting a missing one.
    tables = {}
    for device in devices:
        try:
            tables[device] = Device.load(device, CORNER, TEMP, build)
        except TableError as error:
            say("size: %s; fitting %s at %s, %g °C" % (error, device, CORNER, TEMP))
            tables[device] = Device.fit(device, CORNER, TEMP, build=build, say=say)
    return tables


def snap(value):
    # Put a finger width on the kit's 10 nm grid.
    return max(round(value / GRID), 1) * GRID


def snap_quad(value):
    # Put a quad's finger width on the 5 nm grid, which fingers of 0.3 um or more may use.
    width = round(value / 5e-9) * 5e-9
    if width < 0.3e-6:
        raise SizingError("an input pair finger of %.3f um is under the 0.3 um the quads need" % (width * 1e6))
    return width


def mos(design, table, name, nodes, role, current, size, series=1, cell=""):
    """Add a MOS of a given size with its operating point at tt, 27 °C."""
    # Count a series stack as one device of its whole length.
    ic = table.ic_for(size.w, size.l, current, size.fingers) * series
    gm_id = table.gm_over_id(min(max(ic, 0.01), 30.0), min(size.l * series, 10e-6), size.finger_width)
    kind = "nmos" if table.device == NMOS else "pmos"
    return design.add(Part(name, kind, nodes, role, w=size.w, l=size.l, fingers=size.fingers, series=series,
                           id=current, ic=ic, gm_id=gm_id, cell=cell))


def copies(size, count):
    """A device of count times the fingers of a unit, at the unit's finger width."""
    return type(size)(w=size.w * count, l=size.l, fingers=size.fingers * count, finger_width=size.finger_width,
                      ic=size.ic, id=size.id * count)


def core_source_voltage(nmos, size_one, size_many, current):
    """VNS of the constant-gm core: VGS(MB1) = VGS(MB2, VSB = VNS) + VNS, solved with the fitted model."""
    ic_one = nmos.ic_for(size_one.w, size_one.l, current, size_one.fingers)
    ic_many = nmos.ic_for(size_many.w, size_many.l, current, size_many.fingers)
    gate = nmos.vgs(ic_one, size_one.l, 0.0, size_one.finger_width)

    def balance(source):
        return gate - nmos.vgs(ic_many, size_many.l, source, size_many.finger_width) - source

    return brentq(balance, 0.0, 0.6, xtol=1e-7)


def size_amp(spec, build="build", say=print):
    """Size bb_buffer from its specification and return the Design.

    Each group of doc/sizing.md has its own function, and they add their
    devices in the order of the device table. The output devices are sized
    first, because the references copy them into the class-AB stacks.
    """
    if (spec["devices"]["nmos"], spec["devices"]["pmos"]) != (NMOS, PMOS):
        raise SizingError("bb_buffer is drawn with %s and %s, not %s and %s"
                          % (NMOS, PMOS, spec["devices"]["nmos"], spec["devices"]["pmos"]))
    tables = load_tables(build, say)
    kit = Kit(tables[NMOS], tables[PMOS],
              passives.resistor_table(build, spec["resistors"]["width"], (-40.0, 27.0, 85.0)))
    design = Design(spec)
    core = size_core(design, kit)
    size_startup(design, kit, core)
    output = size_output(design, kit)
    references = size_references(design, kit, core, output)
    size_input(design, kit, core, references)
    size_summing(design, kit, core, references)
    size_control(design, kit, output, references)
    size_compensation(design, kit, core)
    trim_control(design, build, say)
    cells.assign(design.parts)
    design.values["classab"] = classab_point(spec["output"])
    design.values["rcn"] = design.parts["RCN"].value
    return design


def rppd(design, kit, name, nodes, role, ohms):
    """Add an rppd of a resistance at res_typ, 27 °C, as equal segments in series."""
    width = design.spec["resistors"]["width"]
    whole = passives.length_for(kit.resistors, "res_typ", TEMP, ohms)
    if whole <= 0:
        raise SizingError("%s of %.0f ohm is shorter than the rppd heads" % (name, ohms))
    # Solve one segment so that all of them, each with its heads, give the resistance.
    segments = max(1, round(whole / design.spec["resistors"]["segment"]))
    length = passives.snap(passives.length_for(kit.resistors, "res_typ", TEMP, ohms / segments))
    if length <= 0:
        raise SizingError("%s of %.0f ohm in %d segments leaves no body between the heads" % (name, ohms, segments))
    return design.add(Part(name, "rppd", nodes, role, w=width, l=length, series=segments, value=ohms))


def units(design, current, label):
    """A branch current as a whole number of the unit current IB."""
    unit = design.spec["bias"]["current"]
    count = current / unit
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError("%s of %.4g A is no whole number of the %.4g A unit" % (label, current, unit))
    return int(round(count))


def size_core(design, kit):
    """Core: MB1 and MB1C at the core and cascode IC for IB, MB2 and MB2C core_ratio copies of them.

    RB is VNS/IB, with VNS solved from VGS(MB1) = VGS(MB2, VSB = VNS) + VNS.
    MB3, the diode of the PMOS mirror, is the PMOS unit at the unit IC that
    every PMOS copy of IB repeats.
    """
    bias = design.spec["bias"]
    nmos, pmos, unit = kit.nmos, kit.pmos, bias["current"]
    core_one = nmos.width_for(bias["core_ic"], unit, bias["core_length"])
    core_many = copies(core_one, int(bias["core_ratio"]))
    cascode_one = nmos.width_for(bias["cascode_ic"], unit, bias["cascode_length"])
    cascode_many = copies(cascode_one, int(bias["core_ratio"]))
    unit_p = pmos.width_for(bias["unit_ic"], unit, bias["unit_length"])
    source = core_source_voltage(nmos, core_one, core_many, unit)
    mos(design, pmos, "MB3", ("VBP", "VBP", "VDD", "VDD"), "core PMOS mirror, diode", unit, unit_p)
    mos(design, pmos, "MB4", ("N1", "VBP", "VDD", "VDD"), "core PMOS mirror", unit, unit_p)
    mos(design, nmos, "MB1C", ("N1", "N1", "X1", "VSS"), "core cascode, diode", unit, cascode_one)
    mos(design, nmos, "MB2C", ("VBP", "N1", "X2", "VSS"), "core cascode", unit, cascode_many)
    mos(design, nmos, "MB1", ("X1", "X1", "VSS", "VSS"), "core, one unit, diode", unit, core_one)
    mos(design, nmos, "MB2", ("X2", "X1", "NS", "VSS"), "core, %d units" % bias["core_ratio"], unit, core_many)
    rb = rppd(design, kit, "RB", ("NS", "VSS"), "core resistor", source / unit)
    design.values["core_source"] = source
    return Core(one=core_one, unit=unit_p, rb=rb.value)


def size_startup(design, kit, core):
    """Start-up: MS2 a stack of PMOS for the start-up leak, MS3 the size of MB1, MS1 one finger with W = L/20."""
    leak = startup_stack(kit.pmos, design.spec)
    design.add(Part("MS2", "pmos", ("SU", "VSS", "VDD", "VDD"), "start-up pull-up, series stack", w=leak["w"],
                    l=leak["l"], series=leak["series"], id=leak["current"], ic=leak["ic"]))
    mos(design, kit.nmos, "MS3", ("SU", "X1", "VSS", "VSS"), "start-up release", leak["current"], core.one)
    length = design.spec["bias"]["startup_length"]
    switch = Size(w=snap(length / 20), l=length, fingers=1, finger_width=snap(length / 20), ic=0.0, id=0.0)
    mos(design, kit.nmos, "MS1", ("VBP", "SU", "VSS", "VSS"), "start-up switch, off when running", 1e-12, switch)


def size_output(design, kit):
    """Output: MPOR at the output PMOS IC at the stack current, and MPOUT quiescent/stack copies of it.

    MNOUT takes the output NMOS IC at the quiescent current and length, split
    into quiescent/(stack·series) fingers, and MNOR is a stack of
    nmos_replica_series such fingers. MPABR and MNABR take the control IC and
    length. This adds no device: the references add the replicas to the
    class-AB stacks, and the class-AB control adds the output devices.
    """
    output, unit = design.spec["output"], design.spec["bias"]["current"]
    nmos, pmos = kit.nmos, kit.pmos
    stack = output["stack_current"]
    if abs(stack - unit) > 1e-12:
        raise SizingError("the class-AB stacks run at the unit current %.4g A, not %.4g A" % (unit, stack))
    out_p_replica = pmos.width_for(output["pmos_ic"], stack, output["pmos_length"])
    out_p_fingers = max(int(round(output["quiescent"] / stack)), 1) * out_p_replica.fingers
    out_p = Size(w=out_p_replica.finger_width * out_p_fingers, l=out_p_replica.l, fingers=out_p_fingers,
                 finger_width=out_p_replica.finger_width, ic=0, id=0)
    out_n_main = nmos.width_for(output["nmos_ic"], output["quiescent"], output["nmos_length"])
    series = int(output["nmos_replica_series"])
    parallel = max(int(round(output["quiescent"] / (stack * series))), 1)
    finger_n = snap(out_n_main.w / parallel)
    out_n = Size(w=finger_n * parallel, l=out_n_main.l, fingers=parallel, finger_width=finger_n, ic=0, id=0)
    out_n_replica = Size(w=finger_n, l=out_n_main.l, fingers=1, finger_width=finger_n, ic=0, id=0)
    control_p = pmos.width_for(output["control_ic"], stack, output["control_length"])
    control_n = nmos.width_for(output["control_ic"], stack, output["control_length"])
    return Output(pmos=out_p, pmos_replica=out_p_replica, nmos=out_n, nmos_replica=out_n_replica, series=series,
                  control_pmos=control_p, control_nmos=control_n)


def size_references(design, kit, core, output):
    """References: MNR at the bottom cascode IC and length, MPR at the top cascode IC and length.

    RCN and RCP are their ratios times RB. MNR is also the NMOS sink
    reference, which MSP and MSABP copy. The class-AB stacks hold the
    replicas of the output devices and of the control.
    """
    spec = design.spec
    summing, ratios = spec["summing"], spec["references"]
    unit, stack = spec["bias"]["current"], spec["output"]["stack_current"]
    nmos, pmos = kit.nmos, kit.pmos

    # Cascode references and the NMOS sink reference
    cascode_current = summing["top_current"] - spec["input"]["tail"] / 4
    cascodes = units(design, cascode_current, "the bottom cascode current")
    replica_n = nmos.width_for(summing["bottom_cascode_ic"], unit, summing["bottom_cascode_length"])
    mos(design, pmos, "MBN", ("VCN", "VBP", "VDD", "VDD"), "VCN branch source", unit, core.unit)
    rppd(design, kit, "RCN", ("VCN", "RN"), "VCN resistor", ratios["cascode_n_ratio"] * core.rb)
    mos(design, nmos, "MNR", ("RN", "RN", "VSS", "VSS"), "VCN replica of MN6 and NMOS sink reference", unit, replica_n)
    replica_p = pmos.width_for(summing["top_cascode_ic"], unit, summing["top_cascode_length"])
    mos(design, pmos, "MPR", ("RP", "RP", "VDD", "VDD"), "VCP replica of MP6", unit, replica_p)
    rppd(design, kit, "RCP", ("RP", "VCP"), "VCP resistor", ratios["cascode_p_ratio"] * core.rb)
    mos(design, nmos, "MSP", ("VCP", "RN", "VSS", "VSS"), "VCP branch sink", unit, replica_n)

    # Class-AB stacks
    mos(design, pmos, "MPOR", ("P1", "P1", "VDD", "VDD"), "VABP stack, replica of MPOUT", stack, output.pmos_replica)
    mos(design, pmos, "MPABR", ("VABP", "VABP", "P1", "P1"), "VABP stack, replica of MPAB in its own well", stack,
        output.control_pmos)
    mos(design, nmos, "MSABP", ("VABP", "RN", "VSS", "VSS"), "VABP stack sink", stack, replica_n)
    mos(design, pmos, "MBABN", ("VABN", "VBP", "VDD", "VDD"), "VABN stack source", stack, core.unit)
    mos(design, nmos, "MNABR", ("VABN", "VABN", "N2", "VSS"), "VABN stack, replica of MNAB", stack, output.control_nmos)
    mos(design, nmos, "MNOR", ("N2", "N2", "VSS", "VSS"), "VABN stack, replica of MNOUT", stack, output.nmos_replica,
        series=output.series)
    return References(nmos=replica_n, pmos=replica_p, copies=cascodes, current=cascode_current)


def size_input(design, kit, core, references):
    """Input: each pair device has its gate area at its length, drawn as four fingers for the quads.

    MPSW has switch_ratio times the fingers of a PMOS pair device, and MPSWR
    a quarter of MPSW's fingers. MN7 and MNT take the tail mirror IC for the
    whole tail. The VSW reference of the switch comes first, with RSW at its
    ratio times RB and MSSW a copy of MNR.
    """
    spec = design.spec
    inputs, unit = spec["input"], spec["bias"]["current"]
    nmos, pmos = kit.nmos, kit.pmos
    tail_units = units(design, inputs["tail"], "the input tail current")
    pair_n_w, pair_p_w = inputs["nmos_area"] / inputs["nmos_length"], inputs["pmos_area"] / inputs["pmos_length"]
    pair_p_finger = snap_quad(pair_p_w / 4)
    switch_fingers = int(round(inputs["switch_ratio"] * 4))
    switch_size = Size(w=pair_p_finger * switch_fingers, l=inputs["pmos_length"], fingers=switch_fingers,
                       finger_width=pair_p_finger, ic=0, id=0)
    switch_replica = Size(w=pair_p_finger * switch_fingers / tail_units, l=inputs["pmos_length"],
                          fingers=max(switch_fingers // tail_units, 1), finger_width=pair_p_finger, ic=0, id=0)

    # Current switch reference
    rppd(design, kit, "RSW", ("VDD", "W1"), "VSW resistor", spec["references"]["switch_ratio"] * core.rb)
    mos(design, pmos, "MPSWR", ("VSW", "VSW", "W1", "VDD"), "VSW replica of MPSW", unit, switch_replica)
    mos(design, nmos, "MSSW", ("VSW", "RN", "VSS", "VSS"), "VSW branch sink", unit, references.nmos)

    # Input pairs, tail and switch
    mos(design, pmos, "MPT", ("TP", "VBP", "VDD", "VDD"), "PMOS pair tail, %d units" % tail_units, inputs["tail"],
        copies(core.unit, tail_units))
    pair_n = Size(w=snap_quad(pair_n_w / 4) * 4, l=inputs["nmos_length"], fingers=4,
                  finger_width=snap_quad(pair_n_w / 4), ic=0, id=0)
    pair_p = Size(w=pair_p_finger * 4, l=inputs["pmos_length"], fingers=4, finger_width=pair_p_finger, ic=0, id=0)
    quarter = inputs["tail"] / 4
    mos(design, pmos, "MP1", ("BR", "INP", "TP", "VDD"), "PMOS pair, INP", quarter, pair_p, cell="input_quad_p")
    mos(design, pmos, "MP2", ("BL", "INN", "TP", "VDD"), "PMOS pair, INN", quarter, pair_p, cell="input_quad_p")
    mos(design, nmos, "MN1", ("TR", "INP", "TN", "VSS"), "NMOS pair, INP", quarter, pair_n, cell="input_quad_n")
    mos(design, nmos, "MN2", ("TL", "INN", "TN", "VSS"), "NMOS pair, INN", quarter, pair_n, cell="input_quad_n")
    mos(design, pmos, "MPSW", ("SW", "VSW", "TP", "VDD"), "current switch", inputs["tail"] / 2, switch_size)
    tail_mirror = nmos.width_for(inputs["tail_mirror_ic"], inputs["tail"], inputs["tail_mirror_length"])
    mos(design, nmos, "MN7", ("SW", "SW", "VSS", "VSS"), "switch mirror, diode", inputs["tail"] / 2, tail_mirror)
    mos(design, nmos, "MNT", ("TN", "SW", "VSS", "VSS"), "NMOS pair tail", inputs["tail"] / 2, tail_mirror)


def size_summing(design, kit, core, references):
    """Summing: MP3 and MP4 are units, MP5 and MP6 copies of MPR, MN5 and MN6 copies of MNR.

    The cascodes carry the top current less a quarter of the tail. MN3 and
    MN4 take the mirror IC at the top current, with the length that gives
    mirror_area, held to the fit's 10 um.
    """
    summing = design.spec["summing"]
    nmos, pmos, top = kit.nmos, kit.pmos, summing["top_current"]
    top_units = units(design, top, "the top source current")
    mos(design, pmos, "MP3", ("TL", "VBP", "VDD", "VDD"), "top source, %d units" % top_units, top,
        copies(core.unit, top_units))
    mos(design, pmos, "MP4", ("TR", "VBP", "VDD", "VDD"), "top source, %d units" % top_units, top,
        copies(core.unit, top_units))
    cascode_p = copies(references.pmos, references.copies)
    mos(design, pmos, "MP5", ("FL", "VCP", "TL", "VDD"), "top cascode", references.current, cascode_p)
    mos(design, pmos, "MP6", ("A", "VCP", "TR", "VDD"), "top cascode", references.current, cascode_p)
    mirror = nmos.width_for(summing["mirror_ic"], top, mirror_length_for(nmos, summing))
    mos(design, nmos, "MN3", ("BL", "D5", "VSS", "VSS"), "bottom mirror, input", top, mirror)
    mos(design, nmos, "MN4", ("BR", "D5", "VSS", "VSS"), "bottom mirror, output", top, mirror)
    cascode_n = copies(references.nmos, references.copies)
    mos(design, nmos, "MN5", ("D5", "VCN", "BL", "VSS"), "bottom cascode, mirror input", references.current, cascode_n)
    mos(design, nmos, "MN6", ("B", "VCN", "BR", "VSS"), "bottom cascode", references.current, cascode_n)


def size_control(design, kit, output, references):
    """Class-AB control: MPAB and MNAB sized so that each translinear loop idles its output device.

    Each control device first takes half of the class-AB current, which is
    the cascode current, and trim_control later scales all four widths to
    the prediction of the whole circuit. MPF and MNF, the floating source,
    copy MPAB and MNAB. The output devices follow the control in the device
    table, so they are added here.
    """
    quiescent, stack = design.spec["output"]["quiescent"], design.spec["output"]["stack_current"]
    nmos, pmos = kit.nmos, kit.pmos
    current = references.current / 2
    loop_p = translinear(pmos, output.pmos, output.pmos_replica, output.control_pmos, quiescent, stack, current, 1)
    loop_n = translinear(nmos, output.nmos, output.nmos_replica, output.control_nmos, quiescent, stack, current,
                         output.series)
    mos(design, pmos, "MPAB", ("A", "VABP", "B", "A"), "class-AB control, own well", current, loop_p)
    mos(design, nmos, "MNAB", ("A", "VABN", "B", "VSS"), "class-AB control", current, loop_n)
    mos(design, pmos, "MPF", ("FL", "VABP", "D5", "FL"), "floating source, own well", current, loop_p)
    mos(design, nmos, "MNF", ("FL", "VABN", "D5", "VSS"), "floating source", current, loop_n)

    # Output devices
    mos(design, pmos, "MPOUT", ("OUT", "A", "VDD", "VDD"), "output source", quiescent, output.pmos)
    mos(design, nmos, "MNOUT", ("OUT", "B", "VSS", "VSS"), "output sink", quiescent, output.nmos)


def size_compensation(design, kit, core):
    """Compensation: CC1 and CC2 as equal square cap_cmim units, RZ1 and RZ2 zero_ratio times RB."""
    compensation = design.spec["compensation"]
    count = int(compensation["units"])
    side = passives.snap(passives.side_for(compensation["capacitance"] / count))
    for index, node in ((1, "A"), (2, "B")):
        design.add(Part("CC%d" % index, "cap_cmim", ("OUT", "Z%d" % index), "Miller capacitor to %s" % node,
                        w=side, l=side, units=count, value=compensation["capacitance"]))
        rppd(design, kit, "RZ%d" % index, ("Z%d" % index, node), "nulling resistor to %s" % node,
             compensation["zero_ratio"] * core.rb)


def classab_point(output):
    """Class-AB design point: Θ for the peak ratio and the currents at the peak, for the report."""
    theta = classab.theta_for_ratio(output["peak_ratio"])
    return dict(classab.currents_for_peak(output["peak_ratio"] * output["quiescent"], theta), theta=theta)


def trim_control(design, build, say):
    """Scale the widths of MPAB, MNAB, MPF and MNF until the predicted output current at tt, 27 °C is the target.

    The translinear sizing above takes half of the class-AB current in each
    control device; the prediction of the whole circuit finds the real split.
    """
    from troic.sizing import predict

    target = design.spec["output"]["quiescent"]
    tables = predict.Tables(build, CORNER, TEMP, say)
    resistors = passives.resistor_table(build, design.spec["resistors"]["width"], predict.TEMPERATURES)
    corner = predict.CORNERS[0]
    original = {name: design.parts[name].w for name in ("MPAB", "MNAB", "MPF", "MNF")}

    def scaled(factor):
        # Predict the output current with the control devices scaled by a factor.
        for name, width in original.items():
            design.parts[name].w = snap(width * factor / design.parts[name].fingers) * design.parts[name].fingers
        point = predict.predict_point(design, tables, resistors, corner, TEMP, design.spec["supply"]["vdd"])
        return math.log(point.currents["output"] / target)

    # Keep every finger inside the fit's finger widths
    low = max(0.25, max(0.16e-6 / (width / design.parts[name].fingers) for name, width in original.items()))
    high = min(4.0, min(9.9e-6 / (width / design.parts[name].fingers) for name, width in original.items()))
    try:
        factor = brentq(scaled, low, high, xtol=1e-3)
    except ValueError:
        raise SizingError("no width of the class-AB control gives %.3g A of output current at tt, 27 °C" % target)
    scaled(factor)
    design.values["control_scale"] = factor


def mirror_length_for(nmos, summing):
    """Length of MN3/MN4 that gives their gate area at their IC, within the fit's range."""
    length = 2e-6
    for _ in range(20):
        size = nmos.width_for(summing["mirror_ic"], summing["top_current"], length)
        length = min(max(math.sqrt(summing["mirror_area"] * length / size.w), 0.13e-6), 10e-6)
    return snap(length)


def translinear(table, main, replica, control, quiescent, stack, current, series):
    """Size a class-AB control device so that the output device idles at the quiescent current.

    The loop holds VGS(out) + VGS(control) = VGS(out replica) + VGS(control replica), with the
    control devices' sources at the output gate, as the stacks draw them.
    """
    def gate(size, current_in, vsb=0.0, stacked=1):
        ic = table.ic_for(size.w, size.l, current_in, size.fingers) * stacked
        return table.vgs(ic, size.l * stacked, vsb, size.finger_width)

    out_gate = gate(main, quiescent)
    replica_gate = gate(replica, stack, stacked=series)
    control_gate = replica_gate + gate(control, stack, vsb=replica_gate if table.device == NMOS else 0.0) - out_gate
    # Find the IC that gives the control device this VGS at its current and source voltage
    vsb = out_gate if table.device == NMOS else 0.0
    ic = brentq(lambda value: table.vgs(value, control.l, vsb, control.finger_width) - control_gate, 0.01, 30.0)
    # Take a free finger width, so that rounding the finger count does not move the output current.
    return table.width_for(ic, current, control.l)


def startup_stack(pmos, spec):
    """MS2, a stack of minimum-width PMOS with the gate at VSS, sized for the start-up leak.

    At VSG = VDD the device lies past the fit's IC range, so its current is
    estimated from the strong-inversion square law with the fitted n, VT0 and
    IS of a 10 um device; the op bench measures the real leak.
    """
    length = spec["bias"]["startup_length"]
    width = 0.15e-6
    vdd = spec["supply"]["vdd"]
    slope, threshold = pmos.slope(length, width), pmos.threshold(length, width)
    ic = ((vdd - threshold) / slope / (2 * ekv.thermal_voltage(TEMP))) ** 2
    single = ic * pmos.is_square(length, width) * width / length
    series = max(int(round(single / spec["bias"]["startup_leak"])), 1)
    return {"w": width, "l": length, "series": series, "current": single / series, "ic": ic}
