# Node capacitance check
#
# Sums, for each named net, the capacitor elements of a flat extracted SPICE
# netlist that have a terminal on that net. With resistance extraction,
# signoff splits a net into pieces named NET__something, and every piece
# counts as the net. Gate capacitance lives in the MOS models, not in C
# elements, so the sum is the capacitance beyond the device gates.
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FEMTO = 1e-15

# A SPICE number with an optional scale of f, p, n, u or m and an optional
# unit F after it. SPICE reads the first letter after a number as its scale,
# so a bare 3F is 3 fF; this parser reads it the same way.
VALUE = re.compile(r"^(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<scale>[fpnum]?)(?P<unit>f?)$",
                   re.IGNORECASE)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
PIECE_MARK = "__"

# Keys of a capacitor line that leave its value at the nominal point
IGNORED_KEYS = ("ic",)


class NodesError(ValueError):
    """The check cannot run, or a line of the netlist cannot be read."""


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    farads: float


@dataclass
class Netlist:
    path: str
    capacitors: list = field(default_factory=list)
    nodes: set = field(default_factory=set)


@dataclass
class NetSum:
    net: str
    farads: float
    capacitors: int
    pieces: list

    @property
    def figure(self):
        return "cap_%s_ff" % self.net.lower()

    @property
    def femtofarads(self):
        return self.farads / FEMTO


def parse_value(text, where):
    """Read a capacitor value such as 12.5f, 1.3e-15 or 0.2pF in farads."""
    match = VALUE.match(text)
    if not match:
        raise NodesError("%s: the value %r is not a number with a scale of f, p, n, u or m" % (where, text))
    farads = float(match["number"]) * SCALES[match["scale"].lower()]
    if not math.isfinite(farads):
        raise NodesError("%s: the value %r is not finite" % (where, text))
    if farads < 0:
        raise NodesError("%s: the value %r is negative, and the check sums no negative capacitance" % (where, text))
    return farads


def parse_capacitor(words, where):
    """Read the words of one C line: name, two nodes, then a value or c=value, and optional m= and ic=."""
    if len(words) < 4:
        raise NodesError("%s: a capacitor needs a name, two nodes and a value" % where)
    name, first, second, *rest = words
    value, multiplier = None, 1.0
    for word in rest:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals:
            if value is not None:
                raise NodesError("%s: %r after the value; a model or a second value is not read" % (where, word))
            value = parse_value(word, where)
        elif key == "c":
            if value is not None:
                raise NodesError("%s: the capacitor has two values" % where)
            value = parse_value(text, where)
        elif key == "m":
            multiplier = parse_value(text, where)
        elif key not in IGNORED_KEYS:
            raise NodesError("%s: the key %r of a capacitor is not read" % (where, key))
    if value is None:
        raise NodesError("%s: the capacitor has no value" % where)
    return Capacitor(name, (first, second), value * multiplier)


def logical_lines(text, path):
    """Yield (line number, line) with continuation lines joined and comments dropped."""
    pending, number = None, 0
    for count, raw in enumerate(text.splitlines(), 1):
        # Drop inline comments as ngspice does
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NodesError("%s:%d: a continuation line follows no line" % (path, count))
            pending += " " + line[1:].strip()
            continue
        if pending is not None:
            yield number, pending
        pending, number = line, count
    if pending is not None:
        yield number, pending


def read_netlist(path):
    """Read a flat netlist: its capacitors and every node name that any element or port uses."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NodesError("cannot read the netlist %s: %s" % (path, error)) from None
    netlist = Netlist(str(path))
    subcircuits, scopes, inside, control = [], set(), None, False
    for number, line in logical_lines(text, path):
        where = "%s:%d" % (path, number)
        words = line.split()
        first = words[0].lower()
        # Skip control blocks
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if first == ".subckt":
            if inside is not None:
                raise NodesError("%s: a subcircuit inside %s; the check reads one flat netlist" % (where, inside))
            inside = words[1] if len(words) > 1 else ""
            subcircuits.append(inside)
            netlist.nodes.update(word for word in words[2:] if "=" not in word)
            continue
        if first == ".ends":
            inside = None
            continue
        if first in (".include", ".inc", ".lib"):
            raise NodesError("%s: %s reads another file, which the check does not follow" % (where, first))
        if first.startswith("."):
            continue
        scopes.add(inside)
        if first[0] == "c":
            netlist.capacitors.append(parse_capacitor(words, where))
        netlist.nodes.update(word for word in words[1:] if "=" not in word)
    # Refuse a hierarchy, where one name may be several nets
    if len(subcircuits) > 1:
        raise NodesError("%s holds %d subcircuits (%s), and the check reads one flat netlist" % (
            path, len(subcircuits), ", ".join(subcircuits[:3] + ["..."] * (len(subcircuits) > 3))))
    if len(scopes) > 1:
        raise NodesError("%s holds elements inside and outside the subcircuit %s, and the check reads one flat "
                         "netlist" % (path, subcircuits[0]))
    return netlist


def is_piece(node, net):
    """Whether a node is the net itself or one of its pieces NET__something, in any case."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + PIECE_MARK)


def net_sum(netlist, net):
    """Sum the capacitors with a terminal on the net. One between two of its pieces adds nothing."""
    pieces = sorted(node for node in netlist.nodes if is_piece(node, net))
    if not pieces:
        raise NodesError("the net %s has no piece in %s" % (net, netlist.path))
    ends = [(capacitor, sum(is_piece(node, net) for node in capacitor.nodes)) for capacitor in netlist.capacitors]
    if not any(count for _, count in ends):
        raise NodesError("the net %s has no capacitor in %s, so the netlist holds no extracted wiring on it" % (
            net, netlist.path))
    touching = [capacitor for capacitor, count in ends if count == 1]
    return NetSum(net, math.fsum(capacitor.farads for capacitor in touching), len(touching), pieces)


def check_names(nets):
    # Refuse names that cannot make a figure, or that are pieces themselves
    if not nets:
        raise NodesError("name at least one net with --net")
    for net in nets:
        if not NET_NAME.match(net) or PIECE_MARK in net:
            raise NodesError("the net name %r is not a plain name of letters, digits and single underscores" % net)
    lowered = [net.lower() for net in nets]
    doubled = sorted({net for net in lowered if lowered.count(net) > 1})
    if doubled:
        raise NodesError("the net %s is named twice" % ", ".join(doubled))


def run_check(path, nets):
    """Read the netlist and return one NetSum for each net, in the order given."""
    check_names(nets)
    netlist = read_netlist(path)
    return [net_sum(netlist, net) for net in nets]


def over_limit(sums, limit_ff):
    """The sums above the limit, in the order given."""
    return [one for one in sums if one.femtofarads > limit_ff]
