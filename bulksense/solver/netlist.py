# =============================================================================
# netlist.py: devices and ties of a cell, read from its CDL
# =============================================================================

import re
from dataclasses import dataclass, field, replace

from bulksense import cdl

MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}

ROW_OF = {"nmos": "N", "pmos": "P", "ptap": "N", "ntap": "P"}

SCALE = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}

# finger counts tried above the least, and the narrowest finger (Act.a)
SPLIT_TRIES = 4
NARROWEST   = 150


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name:    str
    kind:    str
    drain:   str
    gate:    str
    source:  str
    body:    str
    width:   int
    length:  int
    fingers: int

    @property
    def row(self):
        return ROW_OF[self.kind]

    @property
    def finger_width(self):
        return self.width // self.fingers

    def diffusions(self):
        """Nets of the diffusion columns from left to right, unflipped."""
        return [self.source if index % 2 == 0 else self.drain
                for index in range(self.fingers + 1)]


@dataclass(frozen=True)
class Tie:
    name: str
    kind: str
    net:  str

    @property
    def row(self):
        return ROW_OF[self.kind]


@dataclass
class Netlist:
    cell:    str
    ports:   list
    devices:  list = field(default_factory=list)
    ties:     list = field(default_factory=list)
    contacts: dict = field(default_factory=dict)
    ranges:   list = field(default_factory=list)

    @property
    def objects(self):
        return self.devices + self.ties

    def device(self, name):
        return next(item for item in self.devices if item.name == name)

    def terminal_nets(self):
        nets = []
        for device in self.devices:
            nets += [device.drain, device.gate, device.source]
        nets += [tie.net for tie in self.ties]
        return nets


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def length_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)([munp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    value = float(match.group(1)) * SCALE[match.group(2)]
    rounded = int(round(value))
    if abs(value - rounded) > 1e-6 or rounded % 5:
        raise NetlistError(f"{where}: {text} is not on the 5 nm grid")
    return rounded


def device(words, cell):
    """A MOS line: an M device, or an X instance of one of the kit's models."""
    where = f"{cell}: {words[0]}"
    if words[0][0].lower() not in "mx":
        raise NetlistError(f"{where}: only MOS devices can be placed, not {words[0]!r}")
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs drain, gate, source, body and model")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device type {model!r}; known: {sorted(MODELS)}")

    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"{where}: cannot read parameter {word!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key} given")
    try:
        fingers = int(params.get("ng", "1"))
        multiplier = int(params.get("m", "1"))
    except ValueError:
        raise NetlistError(f"{where}: ng and m must be whole numbers") from None
    if fingers < 1 or multiplier < 1:
        raise NetlistError(f"{where}: ng and m must be at least 1")

    width = length_nm(params["w"], where)
    if width % fingers or (width // fingers) % 5:
        raise NetlistError(f"{where}: w={params['w']} does not split into {fingers} fingers on the grid")
    return Device(name, MODELS[model], drain, gate, source, body,
                  width * multiplier, length_nm(params["l"], where), fingers * multiplier)


def split(device, widest):
    """The device with as many fingers as its row needs, each on the grid.
    Parallel fingers of one device are merged again by LVS."""
    least = max(device.fingers, -(-device.width // widest[device.kind]))
    for fingers in range(least, least + SPLIT_TRIES):
        width = device.width // fingers
        if device.width % fingers == 0 and width % 5 == 0 and width >= NARROWEST:
            return replace(device, fingers=fingers)
    raise NetlistError(f"{device.name}: w={device.width} nm does not split into fingers "
                       f"of at most {widest[device.kind]} nm on the 5 nm grid")


def read(path, cell, ports, ties=(), widest=None, contacts=None, ranges=()):
    """Netlist of one subcircuit, checked against the recipe's port list;
    fingers wider than their row (widest, nm per kind) are split."""
    try:
        subcircuit = cdl.read(path, cell)
    except cdl.CdlError as error:
        raise NetlistError(f"{cell}: {error}") from None
    if list(subcircuit.ports) != list(ports):
        raise NetlistError(f"{cell}: CDL ports {subcircuit.ports} differ from the recipe's {list(ports)}")
    devices = [device(words, cell) for words in subcircuit.devices]
    if widest:
        devices = [split(item, widest) for item in devices]
    netlist = Netlist(cell, list(ports), devices)
    for name, count in sorted((contacts or {}).items()):
        if name not in [item.name for item in devices]:
            raise NetlistError(f"{cell}: contacts stated for {name}, which is not a device")
        if not isinstance(count, int) or count < 1:
            raise NetlistError(f"{cell}: {name} must take at least one contact, not {count!r}")
        netlist.contacts[name] = count
    for index, (kind, net) in enumerate(ties):
        if kind not in ("ptap", "ntap"):
            raise NetlistError(f"{cell}: unknown tie type {kind!r}")
        netlist.ties.append(Tie(f"tie{index}", kind, net))
    netlist.ranges = column_ranges(cell, ranges, [item.name for item in devices])
    check(netlist)
    return netlist


def column_ranges(cell, ranges, names):
    """A recipe's range list, from left to right: every device in exactly one
    range, or no list at all."""
    if not ranges:
        return []
    if isinstance(ranges, (str, bytes)) or not all(
            isinstance(group, (list, tuple)) and group and
            all(isinstance(name, str) for name in group) for group in ranges):
        raise NetlistError(f"{cell}: the range list must be a list of non-empty lists of device names")
    seen = {}
    for index, group in enumerate(ranges):
        for name in group:
            if name not in names:
                raise NetlistError(f"{cell}: range {index} names {name}, which is not a device")
            if name in seen:
                raise NetlistError(f"{cell}: {name} is in range {seen[name]} and range {index}")
            seen[name] = index
    missing = [name for name in names if name not in seen]
    if missing:
        raise NetlistError(f"{cell}: {', '.join(missing)} in no range")
    return [list(group) for group in ranges]


def check(netlist):
    cell = netlist.cell
    names = [device.name for device in netlist.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{cell}: a device name is used twice")

    counts = {}
    for net in netlist.terminal_nets():
        counts[net] = counts.get(net, 0) + 1
    for tie in netlist.ties:
        if tie.net not in netlist.ports:
            raise NetlistError(f"{cell}: tie on {tie.net}, which is not a port")
    for net, count in sorted(counts.items()):
        if count == 1 and net not in netlist.ports:
            raise NetlistError(f"{cell}: net {net} is dangling (one terminal and no port)")
    for device in netlist.devices:
        if device.body not in netlist.ports:
            raise NetlistError(f"{cell}: {device.name} has its body on {device.body}, which is not a port")
    return netlist
