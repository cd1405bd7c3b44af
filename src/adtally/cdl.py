"""CDL schematic reader"""

from dataclasses import dataclass, field
from pathlib import Path
import re

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?|[-+]?\.\d+(?:[eE][-+]?\d+)?)([munpf]?)$")


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    def size_nm(self, key):
        return round(self.params[key] * 1e9)


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name.upper() == name.upper():
                return device
        raise CdlError(f"{self.name} has no device {name}")


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise CdlError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _lines(text):
    logical = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and logical:
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((len(logical) + 1, line))
    return logical


def parse(text, source="<cdl>"):
    subcircuits = {}
    current = None
    for number, line in _lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == "*.PININFO":
            if current is None:
                raise CdlError(f"{source}:{number}: PININFO outside a subcircuit")
            for item in words[1:]:
                net, _, kind = item.partition(":")
                if kind.upper() not in DIRECTIONS:
                    raise CdlError(f"{source}:{number}: unknown pin direction {item!r}")
                current.directions[net] = DIRECTIONS[kind.upper()]
        elif head.startswith("*"):
            continue
        elif head == ".SUBCKT":
            if len(words) < 2:
                raise CdlError(f"{source}:{number}: .SUBCKT without a name")
            current = Subcircuit(words[1], words[2:])
            subcircuits[current.name] = current
        elif head == ".ENDS":
            current = None
        elif head[0] in "MQX" and current is not None:
            nets, params = [], {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    params[key.lower()] = value(text)
                else:
                    nets.append(word)
            if len(nets) < 2:
                raise CdlError(f"{source}:{number}: device {words[0]} has no model")
            current.devices.append(Device(words[0], nets[:-1], nets[-1], params))
        elif current is not None:
            raise CdlError(f"{source}:{number}: cannot read {line.strip()!r}")
    if current is not None:
        raise CdlError(f"{source}: subcircuit {current.name} has no .ENDS")
    return subcircuits


def read(path, name=None):
    path = Path(path)
    subcircuits = parse(path.read_text(), str(path))
    name = name or path.stem
    if name not in subcircuits:
        raise CdlError(f"{path} has no subcircuit {name}")
    return subcircuits[name]
