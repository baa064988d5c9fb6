# Wiring capacitance of nets
#
# Reads the extracted netlists that signoff's pex leaves and sums, for each
# net asked for, every capacitor with a terminal on the net or on one of its
# pieces (NET or NET__*, as the resistance extraction names them). A
# capacitor between two pieces of the net counts once.
import re
from dataclasses import dataclass, field
from pathlib import Path

# SPICE scale suffixes, longest first so that meg is not read as milli
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
PIECE = "__"


class WiringError(ValueError):
    """An extracted netlist that cannot be read."""


@dataclass
class NetWiring:
    """Capacitance of one net in one netlist, in farads, with its partner nets."""

    net: str
    total: float = 0.0
    capacitors: int = 0
    partners: dict = field(default_factory=dict)

    def largest(self, count=None):
        """Partner nets by falling capacitance, as (net, farads)."""
        ranked = sorted(self.partners.items(), key=lambda item: (-item[1], item[0]))
        return ranked if count is None else ranked[:count]


def spice_value(text):
    """A SPICE number such as 3.5e-16, 0.35f or 2meg, in base units."""
    found = NUMBER.match(text)
    if not found:
        raise WiringError("%r is no number" % text)
    number, suffix = float(found.group(1)), found.group(2).lower()
    if not suffix:
        return number
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    raise WiringError("%r has the unknown scale %r" % (text, suffix))


def base_net(node):
    # Name of the net that a node is a piece of, in upper case as SPICE compares them.
    return node.split(PIECE, 1)[0].upper()


def read_capacitors(path):
    """Cell name and capacitors (node, node, farads) of one extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError("the extracted netlist %s is missing" % path)
    cell, capacitors = None, []
    previous = ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            previous = ""
            continue
        head = words[0].lower()
        if head.startswith("+") and previous == "c":
            raise WiringError("%s:%d: a capacitor continues on a + line, which this reader does not take"
                              % (path, number))
        if head == ".subckt":
            if len(words) < 2:
                raise WiringError("%s:%d: a .subckt line without a name" % (path, number))
            cell = cell or words[1]
        elif head.startswith("c"):
            if len(words) != 4:
                raise WiringError("%s:%d: a capacitor needs a name, two nodes and a value: %r"
                                  % (path, number, line.strip()))
            try:
                value = spice_value(words[3])
            except WiringError as error:
                raise WiringError("%s:%d: %s" % (path, number, error))
            if value < 0:
                raise WiringError("%s:%d: the capacitor %s is negative" % (path, number, words[0]))
            capacitors.append((words[1], words[2], value))
        previous = head[:1]
    if cell is None:
        raise WiringError("%s holds no .subckt, so it is no extracted cell" % path)
    return cell, capacitors


def net_wiring(capacitors, nets):
    """{net: NetWiring} of the nets asked for, from a list of capacitors."""
    found = {net.upper(): NetWiring(net) for net in nets}
    for first, second, value in capacitors:
        ends = (base_net(first), base_net(second))
        for net in set(ends):
            if net not in found:
                continue
            entry = found[net]
            entry.total += value
            entry.capacitors += 1
            partner = ends[1] if ends[0] == net else ends[0]
            entry.partners[partner] = entry.partners.get(partner, 0.0) + value
    return {entry.net: entry for entry in found.values()}


def measure(paths, nets):
    """[(path, cell, {net: NetWiring})] of every netlist, refusing a net that none of them holds."""
    if not nets:
        raise WiringError("no net to measure")
    if len({net.upper() for net in nets}) != len(nets):
        raise WiringError("a net is named twice in %s" % ", ".join(nets))
    measured = []
    for path in paths:
        cell, capacitors = read_capacitors(path)
        measured.append((Path(path), cell, net_wiring(capacitors, nets)))
    absent = [net for net in nets if not any(wiring[net].capacitors for _, _, wiring in measured)]
    if absent:
        raise WiringError("no capacitor of the netlists touches %s" % ", ".join(absent))
    return measured
