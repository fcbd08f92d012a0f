# =============================================================================
# cdl.py: read subcircuit ports and devices from a CDL file
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path


class CdlError(ValueError):
    pass


@dataclass
class Subcircuit:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)


def _lines(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def parse(text, source="<cdl>"):
    subcircuits = {}
    current = None
    for number, line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CdlError(f"{source}:{number}: .SUBCKT inside {current.name}, which has no .ENDS")
            if len(words) < 2:
                raise CdlError(f"{source}:{number}: .SUBCKT without a name")
            ports = words[2:]
            if len(set(ports)) != len(ports):
                raise CdlError(f"{source}:{number}: {words[1]} names a port twice")
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise CdlError(f"{source}:{number}: .ENDS with no open .SUBCKT")
            if current.name in subcircuits:
                raise CdlError(f"{source}:{number}: {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            raise CdlError(f"{source}:{number}: {words[0]} outside any .SUBCKT")
        elif keyword[0] in "mx":
            current.devices.append(words)
        else:
            raise CdlError(f"{source}:{number}: cannot read {words[0]!r}")
    if current is not None:
        raise CdlError(f"{source}: {current.name} has no .ENDS")
    if not subcircuits:
        raise CdlError(f"{source}: no .SUBCKT found")
    return subcircuits


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such CDL file")
    subcircuits = parse(path.read_text(), str(path))
    if name is None:
        return subcircuits
    if name not in subcircuits:
        raise CdlError(f"{path}: no subcircuit {name}; found {sorted(subcircuits)}")
    return subcircuits[name]
