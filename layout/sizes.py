"""Device sizes from the schematics"""

import re
from dataclasses import dataclass
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"
PREFIX = "sky130_fd_pr__"
GRID = 0.005
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SizeError(Exception):
    """A schematic can't be read, or lacks or has changed a device that a layout draws."""


@dataclass
class Device:
    """One instance of a subcircuit: its nets, its model and its numeric parameters."""

    name: str
    model: str
    nets: tuple
    parameters: dict
    where: str

    @property
    def w(self):
        return self.parameter("w")

    @property
    def l(self):
        return self.parameter("l")

    @property
    def copies(self):
        """The copy count m, 1 where the line gives none."""
        count = self.parameters.get("m", 1)
        if count < 1 or count != int(count):
            raise SizeError(f"{self.where}: {self.name} has m={count:g}, which is not a whole number of copies")
        return int(count)

    def drawn_as(self, fingers):
        """The copy count, which must be the number of fingers that the layout draws of this device."""
        if fingers != self.copies:
            raise SizeError(f"{self.where}: {self.name} has m={self.copies}, but the layout draws "
                            f"{fingers} finger{'s' if fingers != 1 else ''} of it")
        return self.copies

    def parameter(self, key):
        if key not in self.parameters:
            raise SizeError(f"{self.where}: {self.name} has no {key}")
        return self.parameters[key]

    def split(self, fingers):
        """The width of one finger where the layout draws this device as fingers gates."""
        width = self.w / fingers
        if abs(round(width / GRID) * GRID - width) > 1e-6:
            raise SizeError(f"{self.where}: {self.name} (w={self.w:g}) does not split into {fingers} fingers "
                            f"on the 5 nm grid")
        return round(width, 3)


def kind(model):
    """A model's name without the kit's prefix."""
    return model[len(PREFIX):] if model.startswith(PREFIX) else model


def logical_lines(path):
    """The lines of a netlist with comments removed and continuations joined, each with
    the number of its first line."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        # drop comment lines and trailing comments
        text = raw.strip()
        if text.startswith("*"):
            continue
        text = text.split("$", 1)[0].strip()
        if not text:
            continue

        # append a continuation to the line before it
        if text.startswith("+"):
            if not lines:
                raise SizeError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] = f"{lines[-1][1]} {text[1:]}"
        else:
            lines.append([number, text])
    return lines


def parse_device(line, where):
    """One X line: name, nets, model and key=value parameters, in that order."""
    # split the words before the first parameter from the parameters
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional, parameters = [], {}
    for token in tokens:
        if "=" not in token:
            if parameters:
                raise SizeError(f"{where}: can't parse '{line}': {token} follows the parameters")
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        if not key or not NUMBER.fullmatch(value):
            raise SizeError(f"{where}: can't parse '{line}': {token} is not a key and a plain number")
        parameters[key.lower()] = float(value)
    if len(positional) < 3:
        raise SizeError(f"{where}: can't parse '{line}': a device needs a name, nets and a model")
    name, *nets, model = positional

    # require a width and a length on every kit device
    device = Device(name, model, tuple(nets), parameters, where)
    if model.startswith(PREFIX):
        for key in ("w", "l"):
            device.parameter(key)
    return device


def read(path, subcircuit):
    """Every X device of subcircuit in the netlist at path, by name."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing")
    # keep the X lines between the subcircuit's .subckt and .ends
    devices = {}
    inside = found = False
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        device = parse_device(line, f"{path}:{number}")
        if device.name in devices:
            raise SizeError(f"{path}:{number}: {device.name} is defined twice")
        devices[device.name] = device
    if not found:
        raise SizeError(f"{path} has no subcircuit {subcircuit}")
    return devices


class Subcircuit:
    """The devices of one schematic, looked up by the names that a layout draws."""

    def __init__(self, path, name):
        self.path = Path(path)
        self.name = name
        self.devices = read(self.path, name)

    def device(self, name, model):
        """The device name, which must be of model (with or without the kit's prefix)."""
        device = self.devices.get(name)
        if device is None:
            raise SizeError(f"{self.path}: subcircuit {self.name} has no {name}, which its layout draws")
        if kind(device.model) != kind(model):
            raise SizeError(f"{device.where}: {name} is {device.model}, but the layout draws it as "
                            f"{PREFIX}{kind(model)}")
        return device

    def unit(self, names, model):
        """The one size of several devices that the layout draws as equal fingers; returns
        the first."""
        devices = [self.device(name, model) for name in names]
        first = devices[0]
        odd = [device for device in devices if (device.w, device.l) != (first.w, first.l)]
        if odd:
            listed = ", ".join(f"{device.name} w={device.w:g} l={device.l:g}" for device in odd)
            raise SizeError(f"{self.path}: the layout draws {' '.join(names)} as equal fingers, but "
                            f"{listed} {'differs' if len(odd) == 1 else 'differ'} from {first.name} w={first.w:g} "
                            f"l={first.l:g}")
        return first


def schematic(block):
    """The subcircuit of block in its own file under spice/."""
    return Subcircuit(SPICE / f"{block}.spice", block)
