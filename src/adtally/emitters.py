"""npn13G2 emitter count"""

from dataclasses import dataclass, field
from pathlib import Path
import re

from adtally import cdl, kit

RULE = "npn13G2.bR"
# The 5-terminal model is the same transistor with a thermal node, so it draws on the same budget
MODELS = ("npn13g2", "npn13g2_5t")
FACTORS = ("nx", "ny", "m")


class EmitterError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    model: str
    params: dict
    line: int


@dataclass
class Circuit:
    name: str
    instances: list = field(default_factory=list)


def budget():
    """Recommended npn13G2 emitters per chip, from the kit's DRC deck"""
    try:
        return int(kit.rules()[RULE.replace(".", "_")])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise EmitterError(f"the kit's DRC deck gives no readable {RULE}: {error}") from error


def is_npn(model):
    return model.lower() in MODELS


def whole(number, what):
    if number < 1 or number != round(number):
        raise EmitterError(f"{what} is {number:g}, not a whole number of at least 1")
    return round(number)


def of_device(params, where="npn13G2"):
    """Emitters of one npn13G2: Nx times Ny times its multiplier"""
    count = 1
    for key in FACTORS:
        count *= whole(params.get(key, 1), f"{where} {key}")
    return count


def count(subcircuit):
    """Emitters of a schematic read by adtally.cdl, without its subcircuit instances"""
    return sum(of_device(device.params, f"{subcircuit.name} {device.name}")
               for device in subcircuit.devices if is_npn(device.model))


# Netlists

def logical_lines(text):
    """Join SPICE continuation lines and drop comments, keeping the first line's number"""
    logical = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise EmitterError(f"line {number} continues nothing")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((number, line))
    return logical


def _instance(words, number, source):
    # split nets and model from parameters
    positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text

    # take the last net-like word as the model
    least = 4 if words[0][0] in "qQ" else 1
    if len(positional) < least:
        raise EmitterError(f"{source}:{number}: {words[0]} names no model")
    model = positional[-1]
    if cdl.NUMBER.match(model.lower()):
        raise EmitterError(f"{source}:{number}: {words[0]} has the number {model} "
                           "where its model belongs")
    return Instance(words[0], model, params, number)


def parse(text, source="<netlist>"):
    """Subcircuits of a CDL or SPICE netlist by lower-case name, with their Q and X lines"""
    circuits = {}
    current = None
    try:
        lines = logical_lines(text)
    except EmitterError as error:
        raise EmitterError(f"{source}: {error}") from None
    for number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()

        # open, close and fill subcircuits
        if head == ".subckt":
            if current is not None:
                raise EmitterError(f"{source}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise EmitterError(f"{source}:{number}: .subckt without a name")
            if words[1].lower() in circuits:
                raise EmitterError(f"{source}:{number}: {words[1]} is defined twice")
            current = Circuit(words[1])
            circuits[current.name.lower()] = current
        elif head == ".ends":
            if current is None:
                raise EmitterError(f"{source}:{number}: .ends outside a subcircuit")
            current = None
        elif current is not None and head[0] in "qx":
            current.instances.append(_instance(words, number, source))
    if current is not None:
        raise EmitterError(f"{source}: subcircuit {current.name} has no .ends")
    if not circuits:
        raise EmitterError(f"{source} defines no subcircuit")
    return circuits


def top(circuits, path):
    """The subcircuit named like the file, or else the last one"""
    return circuits.get(Path(path).stem.lower(), list(circuits.values())[-1])


def _factors(instance, keys, source):
    numbers = {}
    for key in keys:
        if key in instance.params:
            text = instance.params[key]
            try:
                numbers[key] = cdl.value(text)
            except cdl.CdlError:
                raise EmitterError(f"{source}:{instance.line}: {instance.name} has "
                                   f"{key}={text}, which is not a number") from None
    return numbers


def of_instance(instance, source="<netlist>"):
    """Emitters of one npn13G2 line of a netlist read by parse"""
    where = f"{source}:{instance.line}: {instance.name}"
    return of_device(_factors(instance, FACTORS, source), where)


def total(circuits, circuit, source="<netlist>", within=()):
    """Emitters of a subcircuit with those of every subcircuit it instantiates"""
    within = within + (circuit.name.lower(),)
    emitters = 0
    for instance in circuit.instances:
        where = f"{source}:{instance.line}: {instance.name}"
        name = instance.model.lower()

        # count a device
        if is_npn(name):
            emitters += of_instance(instance, source)
            continue
        if instance.name[0] in "qQ":
            continue

        # descend into a subcircuit of the file
        if name in circuits:
            if name in within:
                raise EmitterError(f"{where} puts {instance.model} inside itself")
            inner = total(circuits, circuits[name], source, within)
            multiplier = whole(_factors(instance, ("m",), source).get("m", 1), f"{where} m")
            emitters += inner * multiplier
        elif name not in kit.devices():
            raise EmitterError(f"{where} instantiates {instance.model}, which the file does "
                               "not define and the kit has no device of that name")
    return emitters


def read(path):
    """Name of the subcircuit counted in a netlist file, and its emitters"""
    path = Path(path)

    # read the text
    if not path.is_file():
        raise EmitterError(f"{path} does not exist or is not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EmitterError(f"cannot read {path}: {error}") from error

    # count the top subcircuit
    circuits = parse(text, str(path))
    counted = top(circuits, path)
    return counted.name, total(circuits, counted, str(path))


def summary(name, emitters, limit, source=None):
    """One report line, or an error for a block that alone exceeds the budget"""
    if emitters == 0:
        return f"{name} 0 npn13G2 emitters, so rule {RULE} sets no limit per chip"
    if emitters > limit:
        where = f"{source}: " if source else ""
        raise EmitterError(f"{where}{name} has {emitters} npn13G2 emitters, over the {limit} "
                           f"of rule {RULE} for a whole chip")
    return (f"{name} {emitters} npn13G2 emitters, {limit // emitters} per chip "
            f"within the {limit} of rule {RULE}")
